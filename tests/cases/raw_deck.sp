* raw case: an RC swept in DC and at two AC points
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set filetype=ascii
dc v1 0 1 0.5
write raw_real.raw v(a) v(b)
set appendwrite
foreach f 1e6 1e8
ac lin 1 $f $f
write raw_complex.raw v(b) i(v1)
destroy all
end
.endc
.end
