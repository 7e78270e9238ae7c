# Plain 8T bitcell

# The twin of bitcell_sl with MN5's source on VSS
# The cell is written with its bitlines along x, as a row cell between edge dummies
proc bitcell_plain {{params {}}} {
    draw::within [draw::transpose] {
        bitcell::draw plain $params
    }
    bitcell::outline $params 1
}
