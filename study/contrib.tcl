# Mismatch contribution of each device group of mult4q to the parts of the dc
# grid: tclsh study/contrib.tcl CORNER RUN_FOLDER MC_FOLDER [JOBS]
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib spice.tcl]
source [file join $here split.tcl]

namespace eval contrib {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit {sky130_fd_pr__nfet_g5v0d10v5 n sky130_fd_pr__pfet_g5v0d10v5 p}

    # Kit resistors and MIM capacitors stand in the flat deck as drawn and are
    # not shifted. The value is the node count of each.
    variable passive {sky130_fd_pr__res_high_po_0p35 3 sky130_fd_pr__cap_mim_m3_1 2}

    variable copies 200
    variable seed 1             ;# of the first size, the next sizes count on
    variable beta_floor 0.01    ;# smallest current-factor step applied
    variable tolerance 0.25     ;# predicted against measured sigma
    variable reference_tolerance 5e-4

    # A size whose median current lies below the floor is extracted at the
    # floor. The start-up devices idle near 10 nA or carry nothing, and that
    # close to weak inversion I/gm hardly differs between the two currents.
    variable current_floor 0.5e-6

    # Devices of the cancellation replica, the instance xcan of core, form
    # their own group, ahead of the groups that would take them by cell and
    # name. The receiver's reference is a subcircuit that the dc bench
    # instantiates.
    variable cancel xcan
    variable groups {
        "input squarer"                {sqc {xn* xp*}}
        "copy diodes"                  {sqc {xk1 xu xk5 xv}}
        "copy A outputs"               {sqc {xua xva}}
        "copy B outputs"               {sqc {xub xvb}}
        "sq pairs"                     {sq {xn xp}}
        "I1 chain"                     {sq {xo1}}
        "I5 chain"                     {sq {xo5}}
        "turn mirrors"                 {sq {xt xto}}
        "chain cascodes"               {sq {xc1 xc5}}
        "outmirror"                    {core {xmi* xmo*}}
        "outmirror cascode"            {core {xmc*}}
        "IBIAS mirror"                 {ibm {xc* xi*}}
        "rail source and shunt"        {rail {xsd* xcd* xs_* xsc_* xsh*}}
        "rail reference and follower"  {rail {xp0* xpn* xn_* xm1* xmd*}}
        "start-up"                     {startup {xsu*}}
        "VCN generator"                {vbias {xpv* xvs*}}
        "VBO generator"                {vbias {xpb}}
        "receiver model"               {receiver_ibias {*}}
    }
    variable parts {offset odd_x odd_y even_x even_y}
    variable measures {offset {offset} odd {odd_x odd_y} even {even_x even_y} linearity {}}
}

# node count of a kit device, 0 for any other model
proc contrib::kit_nodes {model} {
    variable kit
    variable passive
    if {[dict exists $kit $model]} {
        return 4
    }
    if {[dict exists $passive $model]} {
        return [dict get $passive $model]
    }
    return 0
}

# The kit MOSFETs that carry current. A dummy, with its gate on its source,
# is off whatever its threshold, so it stays unshifted like a resistor.
proc contrib::mosfets {devices} {
    variable kit
    set result {}
    foreach device $devices {
        lassign [dict get $device nodes] drain gate source
        if {[dict exists $kit [dict get $device model]] && $gate ne $source} {
            lappend result $device
        }
    }
    return $result
}

# A cell that is not yet known is read from FOLDER/CELL.spice, the
# project's naming of schematics.
proc contrib::load_cells {folder top} {
    set cells [dict create]
    set wanted [list $top ""]
    while {[llength $wanted]} {
        set wanted [lassign $wanted cell parent]
        if {[dict exists $cells $cell]} {
            continue
        }
        set path [file join $folder $cell.spice]
        if {$parent ne "" && ![file exists $path]} {
            error "contrib: $cell in $parent is no kit device and has no netlist $path"
        }
        set found [spice::read_cells $path]
        if {![dict exists $found $cell]} {
            error "contrib: $cell.spice does not define $cell"
        }
        set cells [dict merge $cells $found]
        dict for {name body} $found {
            foreach instance [dict get $body elements] {
                set model [dict get $instance model]
                if {![kit_nodes $model]} {
                    lappend wanted $model $name
                }
            }
        }
    }
    return $cells
}

# FLATTENING
# Devices are named by their instance path (xsqx.xsq.xo1); a node inside a
# cell takes the path of its instance (xsqx.xsq.s1) and a port takes the
# node that it is connected to. Node 0 stays global. Kit resistors and
# capacitors are devices of the flat cell too; contrib::mosfets picks out
# those that are shifted.
proc contrib::flatten {cells top} {
    set map [dict create]
    foreach port [dict get $cells $top ports] {
        dict set map $port $port
    }
    set devices {}
    flatten_cell $cells $top "" $map [list $top] devices
    return $devices
}

proc contrib::flatten_cell {cells cell prefix map stack devicesVar} {
    upvar 1 $devicesVar devices
    foreach instance [dict get $cells $cell elements] {
        set name $prefix[dict get $instance name]
        set nodes {}
        foreach node [dict get $instance nodes] {
            if {$node eq "0"} {
                lappend nodes 0
            } elseif {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } else {
                lappend nodes $prefix$node
            }
        }
        set model [dict get $instance model]
        if {[set count [kit_nodes $model]]} {
            if {[llength $nodes] != $count} {
                error "contrib: $name has [llength $nodes] nodes, $model has $count"
            }
            lappend devices [dict create name $name cell $cell leaf [dict get $instance name] \
                model $model nodes $nodes params [dict get $instance params]]
        } elseif {[dict exists $cells $model]} {
            if {$model in $stack} {
                error "contrib: $model instantiates itself"
            }
            if {[llength [dict get $instance params]]} {
                error "contrib: $name passes parameters to $model"
            }
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "contrib: $name has [llength $nodes] nodes, $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            flatten_cell $cells $model $name. $inner [linsert $stack end $model] devices
        } else {
            error "contrib: $name is an instance of $model, which is neither a cell nor a kit device"
        }
    }
}

# GROUPS
proc contrib::group {device} {
    variable groups
    variable cancel
    set name [dict get $device name]
    if {$cancel in [lrange [::split $name .] 0 end-1]} {
        return cancel
    }
    dict for {group rule} $groups {
        lassign $rule cell patterns
        if {[dict get $device cell] ne $cell} {
            continue
        }
        foreach pattern $patterns {
            if {[string match $pattern [dict get $device leaf]]} {
                return $group
            }
        }
    }
    error "contrib: no group takes $name (in [dict get $device cell])"
}

proc contrib::group_names {} {
    variable groups
    return [list {*}[lrange [dict keys $groups] 0 end-1] cancel [lindex [dict keys $groups] end]]
}

# DEVICE LINES
# A Vth shift is a source in series with the gate that raises |Vth| for a
# positive value. A current-factor shift is a current-controlled source
# across the channel that adds the given fraction of the drain current.
# A device of a subcircuit of the bench is written under its own name there
# (element).
proc contrib::device_lines {device {kind ""} {value 0.0}} {
    variable kit
    set name [dict get $device name]
    if {[dict exists $device element]} {
        set name [dict get $device element]
    }
    set model [dict get $device model]
    set params [join [dict get $device params]]
    if {![dict exists $kit $model]} {
        if {$kind ne ""} {
            error "contrib: $name is a $model, which is not shifted"
        }
        return [list [string trim "$name [join [dict get $device nodes]] $model $params"]]
    }
    lassign [dict get $device nodes] drain gate source bulk
    switch -- $kind {
        "" {
            return [list "$name $drain $gate $source $bulk [dict get $device model] $params"]
        }
        vth {
            set volts [expr {[dict get $kit [dict get $device model]] eq "n" ? $value : -$value}]
            return [list "vth_$name $gate ${name}_gate [format %.9g $volts]" \
                "$name $drain ${name}_gate $source $bulk [dict get $device model] $params"]
        }
        beta {
            return [list "vbeta_$name $drain ${name}_drain 0" \
                "fbeta_$name $drain $source vbeta_$name [format %.9g $value]" \
                "$name ${name}_drain $gate $source $bulk [dict get $device model] $params"]
        }
    }
    error "contrib: unknown shift $kind"
}

# flat mult4q with one device shifted
proc contrib::flat_cell {cells top devices {shifted ""} {kind ""} {value 0.0}} {
    set lines [list ".subckt $top [join [dict get $cells $top ports]]"]
    foreach device $devices {
        if {[dict get $device name] eq $shifted} {
            lappend lines {*}[device_lines $device $kind $value]
        } else {
            lappend lines {*}[device_lines $device]
        }
    }
    lappend lines .ends
    return [join $lines \n]\n
}

# DC BENCH
# The bench deck is taken statement by statement, without its comments, with
# the files that the configuration includes (the receiver's reference)
# written in after its title, as signoff puts them in its header. Their MOSFETs are written again so that they can
# be shifted too, at the top level and in the bench's own subcircuits. Such a
# subcircuit must have one instance, at the top level, so that each of its
# device lines stands for one device; the device is named by that instance's
# path (xref.xd1). Kit resistors and capacitors stay as written.
proc contrib::read_bench {path {includes {}}} {
    variable kit
    set sources {}
    foreach source [list $path {*}$includes] {
        if {![file exists $source]} {
            error "contrib: no bench file $source"
        }
        lappend sources [file tail $source] [spice::read_file $source]
    }

    # The deck's first line is its title, not a statement.
    lassign $sources file deck
    set deck [::split $deck \n]
    set lines [list [lindex $deck 0]]
    set sources [list {*}[lrange $sources 2 end] $file [join [lrange $deck 1 end] \n]]
    set found {}
    set subcircuits {}
    set instances {}
    foreach {file text} $sources {
        foreach statement [spice::statements $text $file] {
            set line [dict get $statement text]
            set inside [dict get $statement cell]
            set first [lindex [regexp -all -inline {\S+} $line] 0]
            if {$first eq ".subckt"} {
                if {$inside in $subcircuits} {
                    error "contrib: $inside is defined twice in the bench"
                }
                lappend subcircuits $inside
            } elseif {[string index $first 0] eq "x"} {
                set instance [spice::element $line]
                set model [dict get $instance model]
                if {[dict exists $kit $model]} {
                    if {[llength [dict get $instance nodes]] != 4} {
                        error "contrib: [dict get $instance name] has [llength [dict get $instance nodes]] nodes, a MOSFET has 4"
                    }
                    lappend found [dict create cell [expr {$inside eq "" ? "bench" : $inside}] \
                        leaf [dict get $instance name] model $model \
                        nodes [dict get $instance nodes] params [dict get $instance params]]
                    lappend lines "@DEVICE [expr {[llength $found] - 1}]"
                    continue
                }
                lappend instances [list $inside [dict get $instance name] $model]
            }
            lappend lines [dict get $statement raw]
        }
    }

    # instances of the bench's own subcircuits
    set owners [dict create]
    foreach entry $instances {
        lassign $entry parent name model
        if {$model ni $subcircuits} {
            continue
        }
        if {$parent ne ""} {
            error "contrib: $parent holds an instance of $model, and nested subcircuits of the bench are not read"
        }
        dict lappend owners $model $name
    }

    set devices {}
    foreach device $found {
        set cell [dict get $device cell]
        if {$cell eq "bench"} {
            dict set device name [dict get $device leaf]
        } else {
            set owner {}
            if {[dict exists $owners $cell]} {
                set owner [dict get $owners $cell]
            }
            if {[llength $owner] != 1} {
                error "contrib: $cell holds MOSFETs and has [llength $owner] instances in the bench, not 1"
            }
            dict set device name [lindex $owner 0].[dict get $device leaf]
            dict set device element [dict get $device leaf]
        }
        lappend devices $device
    }
    set lines [lmap line $lines {
        if {[regexp {^@DEVICE (\d+)$} $line -> index]} {
            string cat "@DEVICE " [dict get [lindex $devices $index] name]
        } else {
            set line
        }
    }]
    return [dict create lines $lines devices $devices]
}

# The options and includes of the configuration's [spice] table, which
# signoff puts on every run of the dc bench. The flat deck needs the options
# as well: looser tolerances let the high_po resistor model settle on a false
# solution. The table is read by spice::project_of; a configuration without
# one gives no options and no includes.
proc contrib::spice_table {path} {
    if {![file exists $path]} {
        error "contrib: no configuration $path"
    }
    if {[catch {spice::project_of [spice::read_file $path]} table]} {
        if {$table eq {spice: no [spice] options}} {
            return [dict create options "" include {}]
        }
        error "contrib: [file tail $path]: $table"
    }
    return [dict create options [dict get $table options] include [dict get $table include]]
}

# Device currents are printed after the grid, at Ix = Iy = 0, when probe
# lists devices.
proc contrib::dc_deck {bench settings {shifted ""} {kind ""} {value 0.0} {probe {}}} {
    set lines [list [lindex [dict get $bench lines] 0]]
    lappend lines ".include models.lib" ".include cells.spice" \
        ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]"
    if {[dict exists $settings options] && [dict get $settings options] ne ""} {
        lappend lines ".option [dict get $settings options]"
    }
    set devices [dict create]
    foreach device [dict get $bench devices] {
        dict set devices [dict get $device name] $device
    }
    set quit 0
    foreach line [lrange [dict get $bench lines] 1 end] {
        if {[regexp {^@DEVICE (\S+)$} $line -> name]} {
            if {$name eq $shifted} {
                lappend lines {*}[device_lines [dict get $devices $name] $kind $value]
            } else {
                lappend lines {*}[device_lines [dict get $devices $name]]
            }
            continue
        }
        if {[llength $probe] && !$quit && [regexp {^\s*quit\M} $line]} {
            lappend lines op
            set index 0
            foreach {name path} $probe {
                lappend lines "let current = $path" "echo current_$index = \$&current"
                incr index
            }
            set quit 1
        }
        lappend lines $line
    }
    if {[llength $probe] && !$quit} {
        error "contrib: the bench has no quit line to put the current probes before"
    }
    return [join $lines \n]\n
}

proc contrib::probe_path {device inside} {
    set path [dict get $device name]
    if {$inside ne ""} {
        set path $inside.$path
    }
    return "@m.$path.m[dict get $device model]\[id\]"
}

# signoff sim exits non-zero when any row misses, at another temperature say.
# The reference stands when the dc run at the corner reached its figure
# script, which signoff starts only after a clean run.
proc contrib::reference_ran {folder corner} {
    set run [file join $folder spec dc $corner]
    return [expr {[file exists [file join $run grid.txt]] && [file exists [file join $run post.log]]}]
}

proc contrib::log {folder} {
    return [spice::read_file [file join $folder run.log]]
}

# device currents printed by a probed deck
proc contrib::currents {log devices} {
    set result [dict create]
    set index 0
    foreach device $devices {
        set value [dict get [spice::figures $log [list current_$index]] current_$index]
        dict set result [dict get $device name] [expr {abs($value)}]
        incr index
    }
    return $result
}

# ONE-DEVICE MISMATCH
# Each copy gives dVgs = dVth - (I/gm) dbeta/beta at two currents, the
# relation that a change of current factor at fixed current implies in any
# region; in strong inversion I/gm = Vov/2. Vgs is taken as |V(drain)|, so a
# positive dVth is a larger |Vth| for NMOS and PMOS alike.
proc contrib::extract {shift_low shift_high ratio_low ratio_high} {
    set denominator [expr {double($ratio_high - $ratio_low)}]
    if {$denominator == 0} {
        error "contrib: I/gm is the same at both currents"
    }
    set beta [expr {($shift_low - $shift_high) / $denominator}]
    set vth [expr {($ratio_high * $shift_low - $ratio_low * $shift_high) / $denominator}]
    return [list $vth $beta]
}

# median current of a size's devices at the nominal point, at least the floor
proc contrib::extraction_current {values} {
    variable current_floor
    if {[llength $values] == 0} {
        error "contrib: a size without devices"
    }
    set values [lsort -real $values]
    return [expr {max([lindex $values [expr {[llength $values] / 2}]], $current_floor)}]
}

proc contrib::size_key {device} {
    return [list [dict get $device model] {*}[lsort [dict get $device params]]]
}

proc contrib::size_label {key} {
    set label [regsub {^sky130_fd_pr__} [lindex $key 0] ""]
    foreach param [lrange $key 1 end] {
        append label _[string map {= ""} $param]
    }
    return $label
}

proc contrib::device_deck {key current seed} {
    variable kit
    variable copies
    variable root
    set model [lindex $key 0]
    set params [join [lrange $key 1 end]]
    set lines {}
    set vectors {}
    for {set index 1} {$index <= $copies} {incr index} {
        if {[dict get $kit $model] eq "n"} {
            lappend lines "g$index 0 d$index bias 0 1e-6"
        } else {
            lappend lines "g$index d$index 0 bias 0 1e-6"
        }
        lappend lines "x$index d$index d$index 0 0 $model $params"
        lappend vectors v(d$index)
    }

    # The sweep ends on its second point only when the step is the exact
    # difference of the two ends as written; rounded once more it can
    # overshoot and leave one point.
    set low [format %.6g [expr {$current * 1e6}]]
    set high [format %.9g [expr {4 * $low}]]
    return [string map [list @SEED@ $seed @LOW@ $low @HIGH@ $high \
        @STEP@ [format %.9g [expr {$high - $low}]] @COPIES@ [join $lines \n] \
        @VECTORS@ [join $vectors] @GM@ "@m.x1.m$model\[gm\]"] \
        [spice::read_file [file join $root study contrib_device.sp]]]
}

# gate voltages and gm of copy 1 at the two currents
proc contrib::read_gates {path} {
    variable copies
    if {![file exists $path]} {
        error "contrib: no gate file $path"
    }
    set rows {}
    foreach line [::split [spice::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * ($copies + 1)} {
            error "contrib: unparsed line in $path"
        }
        set values {}
        foreach {scale value} $fields {
            if {![string is double -strict $value]} {
                error "contrib: '$value' in $path is not a number"
            }
            lappend values $value
        }
        lappend rows [list [lrange $values 0 end-1] [lindex $values end]]
    }
    if {[llength $rows] != 2} {
        error "contrib: $path has [llength $rows] currents, not 2"
    }
    return $rows
}

# sigma of dVth (V) and dbeta/beta from the nominal and the mismatch run
proc contrib::size_sigma {nominal_path mismatch_path current} {
    lassign [read_gates $nominal_path] nominal_low nominal_high
    lassign [read_gates $mismatch_path] mismatch_low mismatch_high
    set ratio_low [expr {$current / [lindex $nominal_low 1]}]
    set ratio_high [expr {4 * $current / [lindex $nominal_high 1]}]
    set gate_low [expr {abs([lindex $nominal_low 0 0])}]
    set gate_high [expr {abs([lindex $nominal_high 0 0])}]
    set vths {}
    set betas {}
    foreach low [lindex $mismatch_low 0] high [lindex $mismatch_high 0] {
        lassign [extract [expr {abs($low) - $gate_low}] [expr {abs($high) - $gate_high}] \
            $ratio_low $ratio_high] vth beta
        lappend vths $vth
        lappend betas $beta
    }
    return [dict create vth [lindex [split::spread $vths] 1] beta [lindex [split::spread $betas] 1] \
        ratio_low $ratio_low ratio_high $ratio_high]
}

# SENSITIVITIES
# A grid as split reads it, from iout values by point
proc contrib::grid_of {values} {
    set grid [dict create]
    dict for {point value} $values {
        dict set grid $point [list $value 0.0]
    }
    return $grid
}

# what is left of a grid change after ideal trims and the product term
proc contrib::residual {change} {
    set trimmed [split::trimmed $change]
    set product [split::project $trimmed {$x * $y}]
    set result [dict create]
    dict for {point values} $trimmed {
        lassign [::split $point ,] x y
        dict set result $point [expr {[lindex $values 0] - $product * $x * $y}]
    }
    return $result
}

# parts and residual per sigma from the grids at +step and -step; scale is
# sigma / step
proc contrib::sensitivity {nominal plus minus scale} {
    variable parts
    set high [split::parts $plus]
    set low [split::parts $minus]
    set fs [expr {[dict get [split::parts $nominal] fs_ua] * 1e-6}]
    set result [dict create]
    foreach part $parts {
        dict set result $part [expr {([dict get $high $part] - [dict get $low $part]) / 2 * $scale}]
    }
    set change [dict create]
    dict for {point values} $nominal {
        set difference [expr {([dcfig::out $plus {*}[::split $point ,]] \
            - [dcfig::out $minus {*}[::split $point ,]]) / 2 * $scale}]
        dict set change $point $difference
    }
    set residual {}
    dict for {point value} [residual [grid_of $change]] {
        lappend residual [expr {100.0 * $value / $fs}]
    }
    dict set result residual $residual
    return $result
}

# SHARES
# table: device -> kind -> sensitivity per sigma (parts and residual);
# groups: device -> group. A group's share of a measure is its part of the
# summed variance, over its devices and both kinds of shift.
proc contrib::variances {table groups} {
    variable measures
    set result [dict create]
    dict for {device kinds} $table {
        if {![dict exists $groups $device]} {
            error "contrib: $device has no group"
        }
        set group [dict get $groups $device]
        dict for {kind sensitivity} $kinds {
            dict for {measure names} $measures {
                if {$measure eq "linearity"} {
                    set values [dict get $sensitivity residual]
                } else {
                    set values {}
                    foreach name $names {
                        lappend values [dict get $sensitivity $name]
                    }
                }
                set sum 0.0
                foreach value $values {
                    set sum [expr {$sum + $value * $value}]
                }
                dict set result $group $measure [expr {[dict_value $result $group $measure] + $sum}]
            }
        }
    }
    return $result
}

proc contrib::dict_value {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return 0.0
}

proc contrib::shares {table groups} {
    variable measures
    set variances [variances $table $groups]
    set result [dict create]
    foreach measure [dict keys $measures] {
        set total 0.0
        dict for {group values} $variances {
            set total [expr {$total + [dict get $values $measure]}]
        }
        if {$total <= 0} {
            error "contrib: no device moves the $measure, so it has no shares"
        }
        dict for {group values} $variances {
            dict set result $group $measure [expr {100.0 * [dict get $values $measure] / $total}]
        }
    }
    return $result
}

proc contrib::largest {shares measure} {
    set best ""
    set most -1.0
    dict for {group values} $shares {
        if {[dict get $values $measure] > $most} {
            set most [dict get $values $measure]
            set best $group
        }
    }
    return $best
}

# sigma of each part and the RMS of the residual, % of FS
proc contrib::predicted {table} {
    variable parts
    set sums [dict create]
    set residual 0.0
    set points 0
    dict for {device kinds} $table {
        dict for {kind sensitivity} $kinds {
            foreach part $parts {
                dict set sums $part [expr {[dict_value $sums $part] + [dict get $sensitivity $part] ** 2}]
            }
            set points [llength [dict get $sensitivity residual]]
            foreach value [dict get $sensitivity residual] {
                set residual [expr {$residual + $value * $value}]
            }
        }
    }
    if {$points == 0} {
        error "contrib: no sensitivities"
    }
    set result [dict create]
    foreach part $parts {
        dict set result $part [expr {sqrt([dict get $sums $part])}]
    }
    dict set result residual_rms [expr {sqrt($residual / $points)}]
    return $result
}

# MISMATCH SAMPLES
# sigma of each part over the samples, and the RMS over samples and points
# of each sample's change from the nominal grid after ideal trims
proc contrib::measured {folder corner nominal} {
    variable parts
    set columns [dict create]
    set residual 0.0
    set count 0
    foreach entry [split::sample_grids $folder $corner] {
        if {[catch {
            set grid [dcfig::read_grid [lindex $entry 1]]
            set figures [split::sample $grid]
        } message]} {
            error "contrib: sample [lindex $entry 0] of $folder: $message"
        }
        foreach part $parts {
            dict lappend columns $part [dict get $figures $part]
        }
        set fs [expr {[dict get $figures fs_ua] * 1e-6}]
        set change [dict create]
        dict for {point values} $grid {
            dict set change $point [expr {[lindex $values 0] - [dcfig::out $nominal {*}[::split $point ,]]}]
        }
        dict for {point value} [residual [grid_of $change]] {
            set residual [expr {$residual + (100.0 * $value / $fs) ** 2}]
            incr count
        }
    }
    set result [dict create samples [llength [dict get $columns offset]]]
    foreach part $parts {
        dict set result $part [lindex [split::spread [dict get $columns $part]] 1]
    }
    dict set result residual_rms [expr {sqrt($residual / $count)}]
    return $result
}

# parts whose prediction lies more than the tolerance from the samples
proc contrib::outside {prediction samples names} {
    variable tolerance
    set result {}
    foreach part $names {
        set measured [dict get $samples $part]
        if {$measured <= 0} {
            error "contrib: the samples give no spread of $part"
        }
        if {abs([dict get $prediction $part] / $measured - 1) > $tolerance} {
            lappend result $part
        }
    }
    return $result
}

# figures of the flat deck that stray from the dc bench by more than the
# reference tolerance
proc contrib::stray {expected got names} {
    variable reference_tolerance
    set result {}
    foreach name $names {
        set value [dict get $expected $name]
        if {$value == 0} {
            error "contrib: the dc bench gives $name = 0"
        }
        if {abs([dict get $got $name] - $value) / abs($value) > $reference_tolerance} {
            lappend result "$name [dict get $got $name] against $value"
        }
    }
    return $result
}

# REPORT
proc contrib::number {value {digits 4}} {
    return [format %.${digits}g $value]
}

proc contrib::main {arguments} {
    variable root
    variable copies
    variable current_floor
    variable beta_floor
    variable tolerance
    variable parts
    variable measures
    variable cancel
    variable seed

    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        puts stderr "usage: tclsh study/contrib.tcl CORNER RUN_FOLDER MC_FOLDER \[JOBS\]"
        exit 2
    }
    lassign $arguments corner folder mc jobs
    if {$jobs eq ""} {
        set jobs 3
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "contrib: JOBS must be a whole number of 1 or more, not '$jobs'"
    }
    set folder [file normalize $folder]
    set mc [file normalize $mc]
    set started [clock milliseconds]

    # netlists, bench and samples
    split::sample_grids $mc $corner
    set settings [spice::corner $corner]
    set spice [spice_table [file join $root signoff mult4q.toml]]
    dict set settings options [dict get $spice options]
    set cells [load_cells [file join $root netlist] mult4q]
    set elements [flatten $cells mult4q]
    set core [mosfets $elements]
    set unshifted [dict create]
    foreach element $elements {
        if {$element ni $core} {
            dict incr unshifted [dict get $element model]
        }
    }
    set bench [read_bench [file join $root bench dc.sp] \
        [lmap include [dict get $spice include] {file join $root $include}]]
    set in_bench [dict create]
    foreach device [dict get $bench devices] {
        dict set in_bench [dict get $device name] 1
    }
    set devices [concat $core [dict get $bench devices]]
    set groups [dict create]
    foreach device $devices {
        dict set groups [dict get $device name] [group $device]
    }
    set probe {}
    foreach device $core {
        lappend probe [dict get $device name] [probe_path $device xdut]
    }
    foreach device [dict get $bench devices] {
        lappend probe [dict get $device name] [probe_path $device ""]
    }
    file mkdir $folder

    # NOMINAL
    set flat [flat_cell $cells mult4q $elements]
    set reference [file join $folder signoff]
    set nominal_folder [file join $folder nominal]
    set nominal_models [spice::corner_section $settings]
    set mismatch_models [spice::corner_section $settings _mm]
    file delete -force $nominal_folder [file join $folder device] [file join $folder shift]
    set accepted [spice::run_jobs [list \
        [dict create folder $root kind signoff log [file join $folder signoff.log] \
            command [list signoff sim signoff/mult4q.toml dc --schematic --samples 0 \
            --corner $corner -j 1 --out $reference] accept [list contrib::reference_ran $reference $corner]] \
        [spice::job $nominal_folder [dc_deck $bench $settings "" "" 0.0 $probe] $nominal_models \
            [dict create cells.spice $flat]]] $jobs]
    foreach job $accepted {
        puts "Accepted the exit of $job: the dc run at $corner went through, and signoff.log holds the rows.\n"
    }
    set nominal [dcfig::read_grid [file join $nominal_folder grid.txt]]
    set signoff_grid [dcfig::read_grid [file join $reference spec dc $corner grid.txt]]
    set flat_figures [dcfig::figures $nominal]
    set signoff_figures [dcfig::figures $signoff_grid]
    puts "## Flat deck against the dc bench at $corner\n"
    puts "| figure | dc bench | flat deck | relative |"
    puts "| --- | ---: | ---: | ---: |"
    foreach name {fs_ua offset_pct linearity_pct feedthrough_pct idd_ua} {
        set expected [dict get $signoff_figures $name]
        set got [dict get $flat_figures $name]
        if {$expected == 0} {
            error "contrib: the dc bench gives $name = 0"
        }
        set relative [expr {abs($got - $expected) / abs($expected)}]
        puts "| $name | [number $expected 6] | [number $got 6] | [number $relative 2] |"
    }
    puts ""
    set mismatch [stray $signoff_figures $flat_figures {fs_ua offset_pct}]
    if {[llength $mismatch]} {
        error "contrib: the flat deck does not reproduce the dc bench: [join $mismatch {, }]"
    }
    set operating [currents [log $nominal_folder] $devices]
    set samples [measured $mc $corner $nominal]
    set times [dict create nominal [clock milliseconds]]

    # ONE-DEVICE MISMATCH
    set sizes [dict create]
    foreach device $devices {
        dict lappend sizes [size_key $device] [dict get $operating [dict get $device name]]
    }
    set size_jobs {}
    set size_currents [dict create]
    set floored {}
    set size_seed $seed
    dict for {key values} $sizes {
        set current [extraction_current $values]
        if {$current == $current_floor} {
            lappend floored [size_label $key]
        }
        dict set size_currents $key $current
        set deck [device_deck $key $current $size_seed]
        incr size_seed
        set base [file join $folder device [size_label $key]]
        lappend size_jobs [spice::job $base.nominal $deck $nominal_models] \
            [spice::job $base.mismatch $deck $mismatch_models]
    }
    spice::run_jobs $size_jobs $jobs
    dict set times devices [clock milliseconds]
    set sigmas [dict create]
    puts "## Kit mismatch by size, $copies copies\n"
    puts "| size | devices | current (uA) | I/gm low (mV) | sigma Vth (mV) | sigma beta (%) |"
    puts "| --- | ---: | ---: | ---: | ---: | ---: |"
    dict for {key current} $size_currents {
        set base [file join $folder device [size_label $key]]
        set sigma [size_sigma [file join $base.nominal gate.txt] [file join $base.mismatch gate.txt] $current]
        dict set sigmas $key $sigma
        puts "| [size_label $key] | [llength [dict get $sizes $key]] | [number [expr {$current * 1e6}]] |\
            [number [expr {[dict get $sigma ratio_low] * 1e3}]] | [number [expr {[dict get $sigma vth] * 1e3}]] |\
            [number [expr {[dict get $sigma beta] * 100}] 3] |"
    }
    puts "\nEach copy's dVth and dbeta/beta solve dVgs = dVth - (I/gm) dbeta/beta at I and 4 I\
        (I/gm = Vov/2 in strong inversion), with I/gm from the nominal run. I is the median\
        current of the size at the nominal point, and at least [number [expr {$current_floor * 1e6}]] uA.\
        A current-factor sigma under [expr {$beta_floor * 100}]% is applied as a step of\
        [expr {$beta_floor * 100}]% (a current-controlled source across the channel) and its\
        change scaled to the sigma.\n"
    if {[llength $floored]} {
        puts "Taken at the floor: [join $floored {, }].\n"
    }
    dict for {key sigma} $sigmas {
        puts "sigma_vth_mv_[size_label $key] = [number [expr {[dict get $sigma vth] * 1e3}]]"
        puts "sigma_beta_pct_[size_label $key] = [number [expr {[dict get $sigma beta] * 100}]]"
    }
    puts ""

    # SHIFTED DECKS
    # A current-factor sigma under beta_floor is applied as a step of
    # beta_floor and the change scaled down, to keep it clear of the
    # simulator's tolerances.
    set shift_jobs {}
    set steps [dict create]
    set index 0
    foreach device $devices {
        set sigma [dict get $sigmas [size_key $device]]
        set name [dict get $device name]
        dict set steps $name vth [list [dict get $sigma vth] 1.0]
        set beta [dict get $sigma beta]
        if {$beta < $beta_floor} {
            dict set steps $name beta [list $beta_floor [expr {$beta / $beta_floor}]]
        } else {
            dict set steps $name beta [list $beta 1.0]
        }
        foreach kind {vth beta} {
            set step [lindex [dict get $steps $name $kind] 0]
            foreach sign {plus minus} factor {1 -1} {
                set value [expr {$factor * $step}]
                if {[dict exists $in_bench $name]} {
                    set deck [dc_deck $bench $settings $name $kind $value]
                    set text $flat
                } else {
                    set deck [dc_deck $bench $settings]
                    set text [flat_cell $cells mult4q $elements $name $kind $value]
                }
                lappend shift_jobs [spice::job [file join $folder shift [format %03d $index]_${kind}_$sign] \
                    $deck $nominal_models [dict create cells.spice $text]]
            }
        }
        incr index
    }
    spice::run_jobs $shift_jobs $jobs
    dict set times shifts [clock milliseconds]

    set table [dict create]
    set index 0
    foreach device $devices {
        set name [dict get $device name]
        foreach kind {vth beta} {
            set grids {}
            foreach sign {plus minus} {
                set run [file join $folder shift [format %03d $index]_${kind}_$sign]
                spice::figures [log $run] {vddl_v}
                lappend grids [dcfig::read_grid [file join $run grid.txt]]
            }
            set scale [lindex [dict get $steps $name $kind] 1]
            dict set table $name $kind [sensitivity $nominal {*}$grids $scale]
        }
        incr index
    }

    # SHARES
    set shares [shares $table $groups]
    set prediction [predicted $table]
    set counts [dict create]
    foreach device $devices {
        dict incr counts [dict get $groups [dict get $device name]]
    }
    puts "## Shares of the mismatch variance at $corner (%)\n"
    puts "| group | devices | offset | odd | even | linearity |"
    puts "| --- | ---: | ---: | ---: | ---: | ---: |"
    foreach group [group_names] {
        if {![dict exists $shares $group]} {
            continue
        }
        set row "| $group | [dict get $counts $group] |"
        foreach measure [dict keys $measures] {
            append row " [format %.1f [dict get $shares $group $measure]] |"
        }
        puts $row
    }
    puts "\nThe devices of $cancel (cancel) are a group of their own.\
        Linearity is the residual of each grid change after a fit on 1, x, y, x^2, y^2 and x*y.\n"
    if {[dict size $unshifted]} {
        set listed {}
        dict for {model count} $unshifted {
            lappend listed "$count $model"
        }
        puts "Not shifted, as drawn in the flat deck: [join $listed {, }]. The kit gives its\
            resistors a mismatch of their own, which the samples draw and the prediction leaves out.\n"
    }
    foreach measure [dict keys $measures] {
        puts "largest_$measure = [largest $shares $measure]"
    }
    foreach group [group_names] {
        if {![dict exists $shares $group]} {
            continue
        }
        foreach measure [dict keys $measures] {
            puts "share_${measure}_[string map {" " _ - _} [string tolower $group]] = [format %.2f [dict get $shares $group $measure]]"
        }
    }
    foreach part $parts {
        puts "predicted_sigma_${part}_pct = [number [dict get $prediction $part]]"
    }
    puts "predicted_residual_rms_pct = [number [dict get $prediction residual_rms]]"
    puts ""

    # MISMATCH RUN
    puts "## Against [dict get $samples samples] mismatch samples in $mc\n"
    puts "| part | predicted sigma (% of FS) | measured sigma (% of FS) | ratio |"
    puts "| --- | ---: | ---: | ---: |"
    foreach part [list {*}$parts residual_rms] {
        set measured [dict get $samples $part]
        if {$measured <= 0} {
            error "contrib: the samples give no spread of $part"
        }
        set ratio [expr {[dict get $prediction $part] / $measured}]
        puts "| $part | [number [dict get $prediction $part]] | [number $measured] | [format %.3f $ratio] |"
    }
    set outside [outside $prediction $samples {offset odd_x odd_y}]
    puts ""
    foreach part [list {*}$parts residual_rms] {
        puts "measured_sigma_${part}_pct = [number [dict get $samples $part]]"
    }
    set last $started
    dict for {stage time} $times {
        puts "seconds_$stage = [format %.0f [expr {($time - $last) / 1000.0}]]"
        set last $time
    }
    puts "shifted_decks = [llength $shift_jobs]"
    puts "unshifted_devices = [tcl::mathop::+ 0 {*}[dict values $unshifted]]"
    puts "seconds = [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]]"
    if {[llength $outside]} {
        puts "verdict: FAIL, the prediction of [join $outside {, }] is more than [expr {round($tolerance * 100)}]% from the samples"
        exit 1
    }
    puts "verdict: PASS, offset, odd_x and odd_y are predicted within [expr {round($tolerance * 100)}]% of the samples"
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "contrib.tcl"} {
    if {[catch {contrib::main $argv} message]} {
        puts stderr [lindex [::split $message \n] 0]
        exit 1
    }
}
