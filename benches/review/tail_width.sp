* tail source current per um of width against the finger width, at the tail's gate drive
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsg=0.95
vdd vdd 0 1.8
vg g 0 {1.8 - vsg}

* One instance a width: alter would keep the model bin of the first width.
vd1 d1 0 0.9
xm1 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
vd2 d2 0 0.9
xm2 d2 g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
vd4 d4 0 0.9
xm4 d4 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vd8 d8 0 0.9
xm8 d8 g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
vd16 d16 0 0.9
xm16 d16 g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5
vd32 d32 0 0.9
xm32 d32 g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5

.control
set num_threads=1
foreach t -40 27 125
  option temp=$t
  op
  let w1 = i(vd1) * 1e9
  let w2 = i(vd2) * 1e9 / 2
  let w4 = i(vd4) * 1e9 / 4
  let w8 = i(vd8) * 1e9 / 8
  let w16 = i(vd16) * 1e9 / 16
  let w32 = i(vd32) * 1e9 / 32
  echo "temp_c = $t, nA per um at w = 1, 2, 4, 8, 16 and 32 um"
  print w1 w2 w4 w8 w16 w32
end
.endc
.end
