# Split-SL replica cell storing a one

# The bitcell's devices with Q strapped to VDD and MN5's source on the SL strap
# The cell has its own procedure, so a size changed in bitcell_sl does not reach it
proc replica_sl {{params {}}} {
    draw::within [draw::transpose] {
        bitcell::draw replica_sl $params
    }
    bitcell::outline $params 1
}
