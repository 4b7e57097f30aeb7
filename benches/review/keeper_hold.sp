* keeper hold in the ring at -40 C and 125 C: charge per node per cycle and the held current
* Seven stages of the make demo ring stage at ss, VDD 1.62 V, with the netlister's diffusion areas,
* on a rail fed by the current that the schematic ring check drew at code 0 (10.43 uA at ss_cold,
* 11.07 uA at ss_hot). Run with: ngspice -b keeper_hold.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

.subckt stage vdd rail inp inn outp outn
* OUTP's keeper nfet reaches ground through vkeep, so its current can be read
xdnp outp inp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpp outp inp rail vdd sky130_fd_pr__pfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xdnn outn inn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpn outn inn rail vdd sky130_fd_pr__pfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xknp outp outn keep 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vkeep keep 0 0
xkpp outp outn rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknn outn outp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkpn outn outp rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

vvdd vdd 0 1.62
irail vdd rail 10.43u
x0 vdd rail o6p o6n o0p o0n stage
x1 vdd rail o0p o0n o1p o1n stage
x2 vdd rail o1p o1n o2p o2n stage
x3 vdd rail o2p o2n o3p o3n stage
x4 vdd rail o3p o3n o4p o4n stage
x5 vdd rail o4p o4n o5p o5n stage
x6 vdd rail o5p o5n o6p o6n stage
.ic v(o0p)=0 v(o0n)=1.62 v(rail)=1.1

.control
set num_threads=1
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let currents = vector(2)
let currents[0] = 10.43e-6
let currents[1] = 11.07e-6
let index = 0
while index < 2
  let temp = temps[index]
  let current = currents[index]
  option temp=$&temp
  alter irail = $&current
  tran 2p 400n 0 10p
  meas tran ring_start when v(o0p)=v(o0n) rise=10
  meas tran ring_stop when v(o0p)=v(o0n) rise=20
  meas tran rail_mean avg v(rail) from=ring_start to=ring_stop
  let frequency = 10 / (ring_stop - ring_start)
  let charge = current / (14 * frequency)
  echo "temp $&temp C: frequency, mean rail, charge from the rail per node per cycle"
  print frequency rail_mean charge
  * OUTP's keeper from its input's fall to OUTP's rise through 0.45 V: it conducts only where OUTP
  * is held low against its own driver
  meas tran fall_at when v(o2p)=0.8 fall=15
  meas tran rise_at when v(o3p)=0.45 rise=1 td=fall_at
  meas tran held integ i(v.x3.vkeep) from=fall_at to=rise_at
  meas tran peak max i(v.x3.vkeep) from=fall_at to=rise_at
  let held_share = held / charge
  echo "temp $&temp C: OUTP's keeper charge in one rise, its share of the node's charge and its peak"
  print held held_share peak
  let index = index + 1
end
.endc
.end
