# Plain replica cell storing a one

# The bitcell's devices with Q strapped to VDD and MN5's source on VSS
# The cell has its own procedure, so a size changed in bitcell_plain does not reach it
proc replica_plain {{params {}}} {
    draw::within [draw::transpose] {
        bitcell::draw replica_plain $params
    }
    bitcell::outline $params 1
}
