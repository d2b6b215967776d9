mirror: output current of mirror_n at 10 uA per unit, dout held at the reference's drain voltage
Iref 0 ref dc 10u
Vref ref dref 0
Ehold hold 0 dref 0 1
Vout hold dout 0
* the drawn cell leaves g apart from dref
Xdut dref dout dref 0 0 mirror_n

.control
op
let iref_ua = i(vref) * 1e6
let iout_ua = i(vout) * 1e6
let ratio_error_pct = (iout_ua / iref_ua / 4 - 1) * 100
echo "iref_ua = $&iref_ua"
echo "iout_ua = $&iout_ua"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
