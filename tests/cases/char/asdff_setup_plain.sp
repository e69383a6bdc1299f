* asdff setup of D before the falling edge of CLK, swept in fixed steps apart from aslew char
* The runner copies the netlist under test into the run folder as asdff.spice.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include asdff.spice
.temp 25

.param vdd=1.2 transition=0.04n load=0.004p
* a straight rail-to-rail ramp whose 20 % to 80 % time is the transition
.param ramp={transition/0.6}
* CLK falls at load_edge to load the starting state, rises at open_edge and falls again at edge
.param load_edge=0.5n open_edge=1.5n edge=4n
* how long D's 50 % point comes before CLK's, set by the sweep below
.param arrival=1.5n

vvdd VDD 0 {vdd}
vvss VSS 0 0
vrn RN 0 {vdd}
vclk CLK 0 pwl(0 {vdd} {load_edge-ramp/2} {vdd} {load_edge+ramp/2} 0 {open_edge-ramp/2} 0
+ {open_edge+ramp/2} {vdd} {edge-ramp/2} {vdd} {edge+ramp/2} 0)
* one flop sees D rise and the other D fall
vrise D_RISE 0 pwl(0 0 {edge-arrival-ramp/2} 0 {edge-arrival+ramp/2} {vdd})
vfall D_FALL 0 pwl(0 {vdd} {edge-arrival-ramp/2} {vdd} {edge-arrival+ramp/2} 0)
xrise D_RISE CLK RN Q_RISE QN_RISE VDD VSS asdff
xfall D_FALL CLK RN Q_FALL QN_FALL VDD VSS asdff
cq_rise Q_RISE 0 {load}
cqn_rise QN_RISE 0 {load}
cq_fall Q_FALL 0 {load}
cqn_fall QN_FALL 0 {load}

.control
set num_threads=1
* the first run has D settled 1.5 ns before the edge and gives the reference delays
let step = 5p
let points = 81
let first = -100p
let half = 0.6
* Q is watched from the start of the CLK ramp
let watch = 3.96n
let stop = 5.6n
let k = -1
while k < points
  if k < 0
    let arrival = 1.5n
  else
    let arrival = first + k*step
  end
  alterparam arrival = $&arrival
  reset
  tran 1p $&stop 0 10p
  let rise_cross = -1
  let fall_cross = -1
  meas tran clock when v(CLK)=$&half fall=2
  meas tran rise_cross when v(Q_RISE)=$&half rise=1 td=$&watch
  meas tran fall_cross when v(Q_FALL)=$&half fall=1 td=$&watch
  meas tran rise_final find v(Q_RISE) at=5.599n
  meas tran fall_final find v(Q_FALL) at=5.599n
  echo "plain $&k $&arrival $&clock $&rise_cross $&rise_final $&fall_cross $&fall_final"
  let k = k + 1
end
.endc
.end
