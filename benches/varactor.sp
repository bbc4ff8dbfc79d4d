varactor one-port
Vg rf 0 dc 1.0 ac 1
Vc ctl 0 dc 0.5
Vb vgb 0 dc 1.0
Xv rf ctl vgb 0 fp_varactor
.control
ac lin 1 60.5e9 60.5e9
let y = -i(vg)
let cv = imag(y)/(2*pi*60.5e9)
let q = imag(y)/real(y)
print cv q
echo "test_q = $&q"
.endc
.end
