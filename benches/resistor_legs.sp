Hodra input resistor legs, extracted and schematic

* resistance of each leg, extracted
* A 0.1 V drop keeps the poly's voltage coefficient out of the reading.
vextp extp 0 0.1
vextgp extgp 0 0
vextn extn 0 0.1
vextgn extgn 0 0
xext extp extn extgp extgn 0 hodra_input_resistors

* resistance of each leg, schematic
vschp schp 0 0.1
vschgp schgp 0 0
vschn schn 0 0.1
vschgn schgn 0 0
xsch schp schn schgp schgn 0 hodra_input_resistors_schematic

* noise of the positive leg, open at xp and held at vgp
vnoisegp noisegp 0 0 ac 1
xnoise noisep 0 noisegp 0 0 hodra_input_resistors

* probe: the simulated temperature, for 4kT
btemperature temperature 0 v = temper

.control
set num_threads=1

* measure every leg
op
let rp_extracted = 0.1 / i(vextgp)
let rn_extracted = 0.1 / i(vextgn)
let rp_schematic = 0.1 / i(vschgp)
let rn_schematic = 0.1 / i(vschgn)
echo "rp_extracted = $&rp_extracted"
echo "rn_extracted = $&rn_extracted"
echo "rp_schematic = $&rp_schematic"
echo "rn_schematic = $&rn_schematic"
echo "temperature_c = $&v(temperature)"

* read the noise density at 1 kHz, far below the leg's RC corner
noise v(noisep) vnoisegp lin 1 1k 1k
setplot noise1
let noise_density = onoise_spectrum
echo "noise_density = $&noise_density"
.endc
.end
