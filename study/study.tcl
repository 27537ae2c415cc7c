# Runs a study deck at one corner: tclsh study/study.tcl STUDY CORNER RUN_FOLDER
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spice.tcl]
source [file join $root bench dc_figures.tcl]

# STUDIES
# deck, cell netlists it includes, figures it must print
set studies {
    scaling {
        cells {}
        figures {vddl_v iq_full_ua iq_half_ua odd_full_10u_na odd_full_20u_na odd_half_10u_na
            s_full_10u_ua s_full_10u_square_law_ua
            plan_fs_ua plan_feedthrough_pct plan_linearity_pct
            plan_mirror_sum_feedthrough_pct plan_mirror_x_feedthrough_pct
            fix_fs_ua fix_feedthrough_pct fix_linearity_pct
            fix_mirror_sum_feedthrough_pct fix_mirror_x_feedthrough_pct}
    }
    core_study {
        cells {sq sqc}
        figures {vddl_v}
        grid yes
    }
}

lassign $argv study corner folder
if {[llength $argv] != 3 || ![dict exists $studies $study]} {
    puts stderr "usage: tclsh study/study.tcl [join [dict keys $studies] |] CORNER RUN_FOLDER"
    exit 2
}
if {$corner ni {tt ss ff sf fs}} {
    puts stderr "study: unknown corner $corner"
    exit 2
}

if {[catch {
    file mkdir $folder
    set cells {}
    foreach cell [dict get $studies $study cells] {
        append cells [spice::read_file [file join $root netlist $cell.spice]] \n
    }
    spice::write [file join $folder cells.spice] $cells
    set log [spice::run $folder [spice::read_file [file join $here $study.sp]] $corner]
    set figures [spice::figures $log [dict get $studies $study figures]]
    if {[dict exists $studies $study grid]} {
        set grid [dcfig::figures [dcfig::read_grid [file join $folder grid.txt]]]
        foreach name {gain_sign fs_ua feedthrough_pct linearity_pct idd_ua} {
            dict set figures $name [dict get $grid $name]
        }
    }
} message]} {
    puts stderr "study: $study at $corner: $message"
    exit 1
}
puts "corner = $corner"
dict for {name value} $figures {
    puts "$name = $value"
}
