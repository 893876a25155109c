* Nutrad -- rhigh unit spread: the string unit, one of double width and one of half width
vru  au 0 1.0
xru  au 0 0 rhigh w=2u l=5.4u
vrw  aw 0 1.0
xrw  aw 0 0 rhigh w=4u l=11.2u
vrn  an 0 1.0
xrn  an 0 0 rhigh w=1u l=2.54u
.control
op
let ru = -1/i(vru)/1000
let rw = -1/i(vrw)/1000
let rn = -1/i(vrn)/1000
echo "r_unit_kohm = $&ru"
echo "r_wide_kohm = $&rw"
echo "r_narrow_kohm = $&rn"
.endc
.end
