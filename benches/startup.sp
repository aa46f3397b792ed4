alder-drive startup: bias start-up, worst of EN wake and a slow supply ramp with EN high
* The plan, section 3 "Start-up": at most 500 ns to 2% of the final tail current.
* Two copies of the bias cell in one run, each loaded as its next stages load it: the
* tails through 2.4 kohm to 0.45 V (the pair's sources), VOCM at 0.9 V (the VCAS
* replica's gate), IBO into the output stage's diode (nfet_01v8 4/1), IBC into cmfb's (2/1),
* VCAS into 1 pF of cascode gates; IPC (cmfb's precharge sink) open, as outside the window.
* (a) supply up, EN rising at 1 us (kit inverters from the bench through 200 ohm);
* (b) a 100 us supply ramp from 0 with EN high, timed from the end of the ramp.
.include benches/front_bias.inc
.control
tran 2n 103u 0 20n
let ia = (v(pra)-v(spa))/2400
let ib = (v(prb)-v(spb))/2400
meas tran iafin avg ia from=101u to=103u
meas tran ibfin avg ib from=101u to=103u
let ea = abs(ia-iafin)-0.02*iafin
let eb = abs(ib-ibfin)-0.02*ibfin
meas tran tena when v(ena)=v(vhalf) rise=1
meas tran tlasta when ea=0 fall=last from=0.5u to=50u
meas tran tlastb when eb=0 fall=last from=50u
let tsa = (tlasta-tena)*1e9
let tsb = (tlastb-100u)*1e9
* a tail already within 2% when the ramp ends counts as 0
if tsb < 0
  let tsb = 0
end
let ts = max(tsa, tsb)
echo "t_start_en_ns = $&tsa"
echo "t_start_ramp_ns = $&tsb"
echo "t_start_ns = $&ts"
let tua = iafin*1e6
echo "tail_ua = $&tua"
.endc
.end
