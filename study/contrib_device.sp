one-device mismatch deck, diode-connected copies of one size at two currents

* MODELS
* study/contrib.tcl writes models.lib into the run folder, with the corner's
* section for the nominal run and its _mm section for the mismatch run.
.include models.lib
.option seed=@SEED@

* COPIES
* vbias sets the current of every copy, 1 uA per volt. NMOS copies are fed into
* the drain and PMOS copies drained from it, so the sources and bulks stay at 0.
vbias bias 0 @LOW@
@COPIES@

.control
set num_threads=1
save all @GM@
dc vbias @LOW@ @HIGH@ @STEP@
wrdata gate.txt @VECTORS@ @GM@
quit 0
.endc

.end
