* off PMOS switch on node X during an MSB trial at VDD + 0.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.98 lsb_fc=22 cycle_ns=19
vdd vdd 0 {vdd}
vx x 0 {vdd + 0.5}
xsw x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
foreach t 27 125
  option temp=$t
  op
  let leak_ua = -i(vx) * 1e6
  let lost_lsb = leak_ua * 1e-6 * 19e-9 / 22e-15
  echo "temp_c = $t"
  print leak_ua lost_lsb
end
.endc
.end
