# Split-SL tile of 8 rows by 8 columns

proc array_sl_8x8 {{params {}}} {
    tile::draw sl 8 8 $params
}
