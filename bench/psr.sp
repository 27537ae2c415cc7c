mult4q supply rejection at 1 MHz
* IBIAS comes from the model of the receiver's reference in
* bench/receiver_ibias.spice. Here its output branch has a supply source of its
* own at the level of VDD, so that the block's VDD and the receiver's supplies
* can ripple apart or together.

.param ibias=10u
vdd vdd 0 dc {vdd} ac 0
vreceiver receiver_vdd 0 dc {vdd} ac 0
vddr vddr 0 dc {vdd} ac 0
xref receiver_vdd vddr ibias receiver_ibias current={ibias}
iix 0 ix dc 0
iiy 0 iy dc 0
xdut vdd 0 ibias ix iy out mult4q

* LOAD
rload out hold 1k
vhold hold 0 1.65
cload out 0 0.5p

* PROBES
* Ideal current sources into VDDL, VCN and VBO. They stay at zero DC always,
* and at zero AC in every run but the one that injects through each, so the
* runs that give psr_db see none of them.
iinject_vddl 0 xdut.vddl dc 0 ac 0
iinject_vcn 0 xdut.vcn dc 0 ac 0
iinject_vbo 0 xdut.vbo dc 0 ac 0

* RECEIVER OUTPUT
* A second copy of the model, apart from the block, with its output held by
* vpin at the voltage of the IBIAS pin. Its only other ties to ground are its
* ideal reference currents, so the current per volt on both its supplies with
* the pin held is the same as its output admittance.
vsource_vdd source_vdd 0 dc {vdd} ac 0
vsource_vddr source_vddr 0 dc {vdd} ac 0
vpin pin 0 dc 1.25 ac 0
xsource source_vdd source_vddr pin receiver_ibias current={ibias}
.control
set num_threads=1

* full scale
dc iix -10u 10u 5u iiy -10u 10u 5u
let iout = i(vhold)
let idd = -i(vdd) - i(vreceiver)
wrdata grid.txt iout idd

* receiver output admittance, then its ripple current with the pin held
* Each analysis starts a plot of its own, so the values travel as variables.
op
let pin_v = v(ibias)
set pin = $&pin_v
alter vpin dc = $pin
alter vpin ac = 1
ac lin 1 1e6 1e6
let admittance_ac = abs(i(vpin))
set admittance = $&admittance_ac
alter vpin ac = 0
alter vsource_vdd ac = 1
alter vsource_vddr ac = 1
ac lin 1 1e6 1e6
let transfer_ac = abs(i(vpin))
set transfer = $&transfer_ac
alter vsource_vdd ac = 0
alter vsource_vddr ac = 0
echo source $pin $admittance $transfer > psr.txt

* PATHS
* The runs overlap. The vdd run holds every way from the block's VDD, and the
* receiver run every way from the receiver's supplies, through VDDL, VCN and
* VBO as well. VCN and VBO are made from VDDL and OREF, so the injection into
* VDDL moves them too, and the rail path read from it holds their share of
* VDDL's ripple. The VCN and VBO paths take each node's whole ripple in the vdd
* run, so they overlap the rail path and do not add to it. The injection into
* VCN also moves VDDL a little, through XMDC of the rail, whose gate is VCN.
foreach iy_level -10e-6 0 10e-6
  foreach ix_level -10e-6 0 10e-6
    alter iix dc = $ix_level
    alter iiy dc = $iy_level

    * every supply
    alter vdd ac = 1
    alter vreceiver ac = 1
    alter vddr ac = 1
    ac lin 1 1e6 1e6
    let iout_ac = abs(i(vhold))
    let vddl_ac = abs(v(xdut.vddl))
    let vcn_ac = abs(v(xdut.vcn))
    let vbo_ac = abs(v(xdut.vbo))
    echo all $ix_level $iy_level $&iout_ac $&vddl_ac $&vcn_ac $&vbo_ac >> psr.txt

    * block VDD alone
    alter vreceiver ac = 0
    alter vddr ac = 0
    ac lin 1 1e6 1e6
    let iout_ac = abs(i(vhold))
    let vddl_ac = abs(v(xdut.vddl))
    let vcn_ac = abs(v(xdut.vcn))
    let vbo_ac = abs(v(xdut.vbo))
    echo vdd $ix_level $iy_level $&iout_ac $&vddl_ac $&vcn_ac $&vbo_ac >> psr.txt

    * receiver supplies alone
    alter vdd ac = 0
    alter vreceiver ac = 1
    alter vddr ac = 1
    ac lin 1 1e6 1e6
    let iout_ac = abs(i(vhold))
    let vddl_ac = abs(v(xdut.vddl))
    let vcn_ac = abs(v(xdut.vcn))
    let vbo_ac = abs(v(xdut.vbo))
    echo receiver $ix_level $iy_level $&iout_ac $&vddl_ac $&vcn_ac $&vbo_ac >> psr.txt
    alter vreceiver ac = 0
    alter vddr ac = 0

    * 1 A into VDDL, supplies quiet
    alter iinject_vddl ac = 1
    ac lin 1 1e6 1e6
    let iout_ac = abs(i(vhold))
    let vddl_ac = abs(v(xdut.vddl))
    let vcn_ac = abs(v(xdut.vcn))
    let vbo_ac = abs(v(xdut.vbo))
    echo inject_vddl $ix_level $iy_level $&iout_ac $&vddl_ac $&vcn_ac $&vbo_ac >> psr.txt
    alter iinject_vddl ac = 0

    * 1 A into VCN
    alter iinject_vcn ac = 1
    ac lin 1 1e6 1e6
    let iout_ac = abs(i(vhold))
    let vddl_ac = abs(v(xdut.vddl))
    let vcn_ac = abs(v(xdut.vcn))
    let vbo_ac = abs(v(xdut.vbo))
    echo inject_vcn $ix_level $iy_level $&iout_ac $&vddl_ac $&vcn_ac $&vbo_ac >> psr.txt
    alter iinject_vcn ac = 0

    * 1 A into VBO
    alter iinject_vbo ac = 1
    ac lin 1 1e6 1e6
    let iout_ac = abs(i(vhold))
    let vddl_ac = abs(v(xdut.vddl))
    let vcn_ac = abs(v(xdut.vcn))
    let vbo_ac = abs(v(xdut.vbo))
    echo inject_vbo $ix_level $iy_level $&iout_ac $&vddl_ac $&vcn_ac $&vbo_ac >> psr.txt
    alter iinject_vbo ac = 0
  end
end
quit 0
.endc
.end
