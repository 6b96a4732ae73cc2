test deck title
.include sub/part.inc
vdd vdd 0 {vdd}
.end
