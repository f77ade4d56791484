* txdac_load: each load's resistance at the corner
xload outp outn avdd 0 txdac_load
vdd avdd 0 {vdd}
vp outp 0 {vdd - 0.15}
vn outn 0 {vdd - 0.3}

.control
op
let rp = 0.15 / i(vp)
let rn = 0.3 / i(vn)
echo "rload_p_ohm = $&rp"
echo "rload_n_ohm = $&rn"
.endc
.end
