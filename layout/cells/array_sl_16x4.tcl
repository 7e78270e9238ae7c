# Split-SL tile of 16 rows by 4 columns

proc array_sl_16x4 {{params {}}} {
    tile::draw sl 16 4 $params
}
