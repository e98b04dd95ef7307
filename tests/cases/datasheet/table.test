# The worst of each corner: largest magnitude under a maximum, smallest
# value over a minimum, with the samples in both orders
run table scripts/datasheet_table.tcl -values values.csv -run test -out /dev/null limits.toml
equal {$table(rows)}             2
equal {$table(offset_tt)}        1.2
equal {$table(offset_ss_cold)}   -1.7
equal {$table(margin_tt)}        72
equal {$table(margin_ff_hot)}    58
equal {$table(margin_ss_cold)}   58

fails {line 2: cannot read}       scripts/datasheet_table.tcl -values garbled.csv -run test -out /dev/null limits.toml
fails {does not start with}       scripts/datasheet_table.tcl -values no_header.csv -run test -out /dev/null limits.toml
fails {cannot read missing.csv}   scripts/datasheet_table.tcl -values missing.csv -run test -out /dev/null limits.toml
