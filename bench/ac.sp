mult4q small-signal bandwidth from IX and IY
* IBIAS comes from the model of the receiver's reference in
* bench/receiver_ibias.spice. Its output branch, the current into IBIAS,
* counts in the supply current.

.param ibias=10u
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
xref vdd vddr ibias receiver_ibias current={ibias}
iix 0 ix dc 0 ac 0
iiy 0 iy dc 0 ac 0
xdut vdd 0 ibias ix iy out mult4q

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

.control
set num_threads=1

* one sweep per input and sign of the other input
foreach level 10u -10u
  alter iiy dc = $level
  alter iiy ac = 0
  alter iix dc = 0
  alter iix ac = 1
  ac dec 40 1e4 1e10
  let gain = abs(i(vhold))
  meas ac low find gain at=1e4
  let relative = gain/low
  meas ac corner when relative=0.70711 fall=1
  echo bandwidth_ix_at_{$level} = $&corner
end
foreach level 10u -10u
  alter iix dc = $level
  alter iix ac = 0
  alter iiy dc = 0
  alter iiy ac = 1
  ac dec 40 1e4 1e10
  let gain = abs(i(vhold))
  meas ac low find gain at=1e4
  let relative = gain/low
  meas ac corner when relative=0.70711 fall=1
  echo bandwidth_iy_at_{$level} = $&corner
end
quit 0
.endc
.end
