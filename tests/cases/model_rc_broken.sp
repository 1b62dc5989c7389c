model runner check: a deck that asks for a vector it does not have
.include setup.inc
vstep in 0 pwl(0 0 1n 0 1.001n {level})
rseries in out 1k
cload out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 5p
wrdata rc.txt v(in) v(missing)
.endc
.end
