# Plain 8T bitcell block of four rows by three columns

# Two row pairs with a tap row between them and edge dummies at both ends,
# placed as the tiles place them, so that every cell edge meets its neighbour
proc bitcell_plain_4x3 {{params {}}} {
    array::block plain 4 3 $params 2
}
