# Plain 8T tile of 8 rows by 8 columns

proc array_plain_8x8 {{params {}}} {
    tile::draw plain 8 8 $params
}
