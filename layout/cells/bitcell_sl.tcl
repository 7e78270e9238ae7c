# Split-SL 8T bitcell

# MN5's source on the SL strap that the mirrored row shares
# The cell is written with its bitlines along x, as a row cell between edge dummies
proc bitcell_sl {{params {}}} {
    draw::within [draw::transpose] {
        bitcell::draw sl $params
    }
    bitcell::outline $params 1
}
