# Split-SL tile of 16 rows by 16 columns

proc array_sl_16x16 {{params {}}} {
    tile::draw sl 16 16 $params
}
