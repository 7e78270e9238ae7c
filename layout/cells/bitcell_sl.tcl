# Split-SL 8T bitcell

# MN5's source on the SL strap that the mirrored row shares
proc bitcell_sl {{params {}}} {
    bitcell::draw sl $params
}
