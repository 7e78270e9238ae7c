# Plain 8T bitcell

# The twin of bitcell_sl with MN5's source on VSS
proc bitcell_plain {{params {}}} {
    bitcell::draw plain $params
}
