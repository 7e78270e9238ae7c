# Plain replica cell storing a zero

# The bitcell's devices with Q strapped to VSS and MN5's source on VSS
# The cell has its own procedure, so a size changed in bitcell_plain does not reach it
proc replica_plain_zero {{params {}}} {
    draw::within [draw::transpose] {
        bitcell::draw replica_plain_zero $params
    }
    bitcell::outline $params 1
}
