namespace eval pow {
    variable mag_cache
    ::array set mag_cache {}
}

# READING ONE FILE

# Coordinates come back as integers in 0.005 um, whatever the file's magscale.
proc pow::mag_read {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic cell (first line '[lindex $lines 0]')"
    }

    set paint [dict create]
    set uses {}
    set labels {}
    set properties [dict create]
    set numerator 1
    set denominator 1
    set section ""
    set use ""
    set ended 0
    set number 1
    set int {(-?\d+)}
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path:$number"
        if {$ended} {
            error "$where: text after << end >>"
        }
        if {[string trim $line] eq ""} {
            continue
        }

        # section headers
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$use ne ""} {
                lappend uses [mag_use_done $use $where]
                set use ""
            }
            set section $name
            if {$name eq "end"} {
                set ended 1
            }
            continue
        }

        # subcell records
        if {[regexp {^use (\S+) +(\S+)(?: +(\S+))?$} $line -> cell id usepath]} {
            if {$use ne ""} {
                lappend uses [mag_use_done $use $where]
            }
            set use [dict create cell $cell id $id path $usepath array {}]
            continue
        }
        if {$use ne ""} {
            if {[regexp "^transform $int $int $int $int $int $int\$" $line -> a b c d e f]} {
                dict set use transform [list $a $b $c $d $e $f]
                continue
            }
            if {[regexp "^box $int $int $int $int\$" $line -> a b c d]} {
                dict set use box [list $a $b $c $d]
                continue
            }
            if {[regexp "^array $int $int $int $int $int $int\$" $line -> a b c d e f]} {
                dict set use array [list $a $b $c $d $e $f]
                continue
            }
            if {[regexp {^timestamp \d+$} $line]} {
                continue
            }
            error "$where: cannot parse '$line' in use [dict get $use id]"
        }

        # header lines
        if {$section eq ""} {
            if {[regexp {^tech (\S+)$} $line -> tech]} {
                if {$tech ne "sky130A"} {
                    error "$where: technology $tech, expected sky130A"
                }
                continue
            }
            if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
                if {$numerator == 0 || $denominator == 0 || (2 * $numerator) % $denominator} {
                    error "$where: magscale $numerator $denominator is finer than 0.005 um"
                }
                continue
            }
            if {[regexp {^timestamp \d+$} $line]} {
                continue
            }
            error "$where: cannot parse '$line'"
        }

        # labels and properties
        if {$section eq "labels"} {
            if {[regexp "^rlabel (\\S+) (?:s )?$int $int $int $int -?\\d+ (\\S+)\$" $line -> layer a b c d text]
                || [regexp "^flabel (\\S+) (?:s )?$int $int $int $int -?\\d+ \\S+ \\d+ -?\\d+ $int $int (\\S+)\$" $line -> layer a b c d - - text]} {
                lappend labels [dict create layer $layer text $text rect [list $a $b $c $d] port ""]
                continue
            }
            if {[regexp {^port (\d+) [nsew]+( \S+)*$} $line -> index] && [llength $labels]} {
                set last [lindex $labels end]
                dict set last port $index
                lset labels end $last
                continue
            }
            error "$where: cannot parse label line '$line'"
        }
        if {$section eq "properties"} {
            if {[regexp {^string (\S+) (.*)$} $line -> key value]} {
                dict set properties $key $value
                continue
            }
            error "$where: cannot parse property line '$line'"
        }

        # paint
        if {[regexp "^rect $int $int $int $int\$" $line -> a b c d]} {
            if {$a >= $c || $b >= $d} {
                error "$where: empty rectangle '$line'"
            }
            dict lappend paint $section [list $a $b $c $d]
            continue
        }
        if {[regexp {^tri } $line]} {
            error "$where: non-Manhattan shape on $section, which this reader does not handle"
        }
        error "$where: cannot parse '$line'"
    }
    if {!$ended} {
        error "$path: no << end >> line, the file is cut short"
    }

    # scale to 0.005 um
    set factor [expr {2 * $numerator / $denominator}]
    if {$factor != 1} {
        dict for {layer rects} $paint {
            dict set paint $layer [mag_scale $rects $factor]
        }
        set scaled {}
        foreach use $uses {
            lassign [dict get $use transform] a b c d e f
            dict set use transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
            dict set use box [lindex [mag_scale [list [dict get $use box]] $factor] 0]
            if {[llength [dict get $use array]]} {
                lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
                dict set use array [list $xlo $xhi [expr {$xsep * $factor}] $ylo $yhi [expr {$ysep * $factor}]]
            }
            lappend scaled $use
        }
        set uses $scaled
        set scaled {}
        foreach label $labels {
            dict set label rect [lindex [mag_scale [list [dict get $label rect]] $factor] 0]
            lappend scaled $label
        }
        set labels $scaled
    }

    set name [file rootname [file tail $path]]
    return [dict create name $name path $path paint $paint uses $uses labels $labels properties $properties]
}

proc pow::mag_use_done {use where} {
    foreach key {transform box} {
        if {![dict exists $use $key]} {
            error "$where: use [dict get $use id] has no $key line"
        }
    }
    lassign [dict get $use transform] a b - d e -
    if {abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || abs($a) != abs($e)} {
        error "$where: use [dict get $use id] has transform '[dict get $use transform]', which is not a turn or flip"
    }
    return $use
}

proc pow::mag_scale {rects factor} {
    set result {}
    foreach rect $rects {
        lassign $rect a b c d
        lappend result [list [expr {$a * $factor}] [expr {$b * $factor}] [expr {$c * $factor}] [expr {$d * $factor}]]
    }
    return $result
}

# SUBCELLS

# Reads are cached by path, so a test that rewrites a file must call
# mag_forget first.
proc pow::mag_cell {path} {
    variable mag_cache
    set key [file normalize $path]
    if {![info exists mag_cache($key)]} {
        set mag_cache($key) [mag_read $path]
    }
    return $mag_cache($key)
}

proc pow::mag_forget {} {
    variable mag_cache
    ::array unset mag_cache
    ::array set mag_cache {}
}

# A subcell is looked up beside its parent, then in the folder its use record
# names, then on Magic's search path when running inside Magic.
proc pow::mag_locate {cell use} {
    set folder [file dirname [dict get $cell path]]
    set places [list $folder]
    set usepath [dict get $use path]
    if {$usepath ne ""} {
        lappend places [file join $folder $usepath] $usepath
    }
    if {[info commands ::path] ne "" && ![catch {::path search} search]} {
        lappend places {*}$search
    }
    foreach place $places {
        set candidate [file join $place [dict get $use cell].mag]
        if {[file readable $candidate]} {
            return $candidate
        }
    }
    error "cannot find cell [dict get $use cell] (use [dict get $use id] in [dict get $cell name])"
}

# Transforms of every element of a use, array elements included.
proc pow::mag_placements {use} {
    set transform [dict get $use transform]
    if {![llength [dict get $use array]]} {
        return [list $transform]
    }
    lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
    lassign $transform a b c d e f
    set result {}
    for {set i [expr {min($xlo, $xhi)}]} {$i <= max($xlo, $xhi)} {incr i} {
        for {set j [expr {min($ylo, $yhi)}]} {$j <= max($ylo, $yhi)} {incr j} {
            lappend result [list $a $b [expr {$c + ($i - $xlo) * $xsep}] $d $e [expr {$f + ($j - $ylo) * $ysep}]]
        }
    }
    return $result
}

# outer applied after inner
proc pow::mag_compose {outer inner} {
    lassign $outer A B C D E F
    lassign $inner a b c d e f
    return [list [expr {$A * $a + $B * $d}] [expr {$A * $b + $B * $e}] [expr {$A * $c + $B * $f + $C}] \
        [expr {$D * $a + $E * $d}] [expr {$D * $b + $E * $e}] [expr {$D * $c + $E * $f + $F}]]
}

proc pow::mag_transform {transform rects} {
    lassign $transform a b c d e f
    if {$transform eq {1 0 0 0 1 0}} {
        return $rects
    }
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $c}]
        set v1 [expr {$d * $x1 + $e * $y1 + $f}]
        set u2 [expr {$a * $x2 + $b * $y2 + $c}]
        set v2 [expr {$d * $x2 + $e * $y2 + $f}]
        lappend result [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $result
}

# FLATTENING

# Paint of a cell and all its subcells as a dict of layer and rectangles in the
# cell's own coordinates. Uses whose ID is in skip are left out at the top.
proc pow::mag_flatten {path {skip {}}} {
    set result [dict create]
    mag_flatten_into result [mag_cell $path] {1 0 0 0 1 0} $skip {}
    return $result
}

proc pow::mag_flatten_into {resultName cell transform skip stack} {
    upvar 1 $resultName result
    set name [dict get $cell name]
    if {[lsearch -exact $stack $name] >= 0} {
        error "cell $name contains itself"
    }
    lappend stack $name
    dict for {layer rects} [dict get $cell paint] {
        if {$layer eq "checkpaint" || [string match error_* $layer]} {
            continue
        }
        dict lappend result $layer {*}[mag_transform $transform $rects]
    }
    foreach use [dict get $cell uses] {
        if {[lsearch -exact $skip [dict get $use id]] >= 0} {
            continue
        }
        set child [mag_cell [mag_locate $cell $use]]
        foreach placement [mag_placements $use] {
            mag_flatten_into result $child [mag_compose $transform $placement] {} $stack
        }
    }
}

proc pow::mag_bbox {paint} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    dict for {layer rects} $paint {
        foreach rect $rects {
            lassign $rect a b c d
            if {$a < $x1} { set x1 $a }
            if {$b < $y1} { set y1 $b }
            if {$c > $x2} { set x2 $c }
            if {$d > $y2} { set y2 $d }
        }
    }
    if {$x1 == Inf} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

# VIEW IN UM

# A written cell as the primitives use it, in um: the bounding box and the
# paint by layer of the cell with its subcells, the port labels in port order
# as {name index x1 y1 x2 y2 layer}, the string properties, and the instances
# as {cell id transform}. Errors name the calling command.
proc pow::read_mag {command path} {
    variable rule
    mag_forget
    if {[catch {mag_cell $path} cell]} {
        error "$command: $cell"
    }
    if {[catch {mag_flatten $path} paint]} {
        error "$command: $paint"
    }
    set unit $rule(grid)

    set layers [dict create]
    dict for {layer rects} $paint {
        dict set layers $layer [lmap rect $rects {lmap value $rect {expr {$value * $unit}}}]
    }
    set bbox [mag_bbox $paint]
    if {$bbox eq ""} {
        set bbox {0 0 0 0}
    }
    set bbox [lmap value $bbox {expr {$value * $unit}}]

    set ports {}
    foreach label [dict get $cell labels] {
        if {[dict get $label port] ne ""} {
            lappend ports [list [dict get $label text] [dict get $label port] \
                {*}[lmap value [dict get $label rect] {expr {$value * $unit}}] [dict get $label layer]]
        }
    }
    set ports [lsort -integer -index 1 $ports]

    set uses {}
    foreach use [dict get $cell uses] {
        lassign [dict get $use transform] a b c d e f
        lappend uses [list [dict get $use cell] [dict get $use id] \
            [list $a $b [expr {$c * $unit}] $d $e [expr {$f * $unit}]]]
    }
    return [dict create bbox $bbox layers $layers ports $ports \
        properties [dict get $cell properties] uses $uses]
}
