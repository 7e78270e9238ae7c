# Split-SL replica cell storing a zero

# The bitcell's devices with Q strapped to VSS and MN5's source on the SL strap
# The cell has its own procedure, so a size changed in bitcell_sl does not reach it
proc replica_sl_zero {{params {}}} {
    draw::within [draw::transpose] {
        bitcell::draw replica_sl_zero $params
    }
    bitcell::outline $params 1
}
