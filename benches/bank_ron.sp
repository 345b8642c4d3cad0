Hodra gain trim join switch on-resistance

vsupply vdd 0 {vdd}

* every bit set, so every join gate is on and every parking short off
xdut vgp vgn outp outn vdd vdd vdd vdd tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 vdd 0 hodra_gain_bank

* 10 mV across every join gate, centred on the swept virtual ground level
vsig sig 0 0.8
vhigh high sig 5m
vlow sig low 5m
vvgp vgp low 0
vvgn vgn low 0
vtp0 high tp0 0
vtp1 high tp1 0
vtp2 high tp2 0
vtp3 high tp3 0
vtn0 high tn0 0
vtn1 high tn1 0
vtn2 high tn2 0
vtn3 high tn3 0

* outputs at the capacitors' level, so the open parking shorts carry no current
voutp outp high 0
voutn outn high 0

.control
set num_threads=1

* sweep from the 0.7 V input common mode past the 0.8 V reset level
dc vsig 0.7 0.9 0.01

* check the sweep ran
let points = length(v(sig))
if points < 21
  echo "error: the sweep stopped after $&points of 21 points"
  quit 1
end

* each gate from its own capacitor plate
let r_tp0 = 0.01/abs(i(vtp0))/1000
let r_tp1 = 0.01/abs(i(vtp1))/1000
let r_tp2 = 0.01/abs(i(vtp2))/1000
let r_tp3 = 0.01/abs(i(vtp3))/1000
let r_tn0 = 0.01/abs(i(vtn0))/1000
let r_tn1 = 0.01/abs(i(vtn1))/1000
let r_tn2 = 0.01/abs(i(vtn2))/1000
let r_tn3 = 0.01/abs(i(vtn3))/1000

* find the worst gate over the sweep
let worst = 0
set worst_switch = none
foreach switch tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3
  let high = vecmax(r_$switch)
  let low = vecmin(r_$switch)
  echo "join $switch from $&low to $&high kOhm"
  if high > worst
    let worst = high
    set worst_switch = $switch
  end
end
echo "worst join gate $worst_switch, $&worst kOhm"
echo "ron_max_kohm = $&worst"
.endc
.end
