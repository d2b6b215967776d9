pair: gate difference of pair_n with each device diode connected at 20 uA
Ida 0 ga dc 20u
Idb 0 gb dc 20u
Xdut ga gb ga gb 0 0 pair_n

.control
op
let offset_mv = (v(ga) - v(gb)) * 1e3
echo "offset_mv = $&offset_mv"
.endc
