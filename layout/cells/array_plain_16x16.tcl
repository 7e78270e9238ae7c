# Plain 8T tile of 16 rows by 16 columns

proc array_plain_16x16 {{params {}}} {
    tile::draw plain 16 16 $params
}
