source [file join [file dirname [info script]] frames.tcl]

namespace eval loop {
    variable cases {high_released high_clamped low_released low_clamped}
    variable fit_from 10e3
    variable fit_to 1e9
}

# the feedback network is capacitive, so Y_in / jw = C_in + C_f + C_f A with A = -V_out / V_in;
# a real least-squares fit over frequency gives C_f and C_in + C_f, hence beta and the loop gain A beta
proc loop::gain {frequencies in_re in_im out_re out_im} {
    variable fit_from
    variable fit_to
    set pi [expr {acos(-1)}]
    set points {}
    foreach f $frequencies vr $in_re vi $in_im or $out_re oi $out_im {
        set magnitude [expr {$vr * $vr + $vi * $vi}]
        if {$magnitude == 0} {
            error "V(IN) is zero at $f Hz"
        }
        # A = -V_out / V_in
        set ar [expr {-($or * $vr + $oi * $vi) / $magnitude}]
        set ai [expr {-($oi * $vr - $or * $vi) / $magnitude}]
        # y = 1 / (jw V_in)
        set w [expr {2 * $pi * $f}]
        set yr [expr {-$vi / ($w * $magnitude)}]
        set yi [expr {-$vr / ($w * $magnitude)}]
        lappend points [list $f $ar $ai $yr $yi]
    }
    set n 0
    foreach name {p pp q2 u up vq} { set sum($name) 0.0 }
    foreach point $points {
        lassign $point f ar ai yr yi
        if {$f < $fit_from || $f > $fit_to} continue
        incr n
        set sum(p) [expr {$sum(p) + $ar}]
        set sum(pp) [expr {$sum(pp) + $ar * $ar}]
        set sum(q2) [expr {$sum(q2) + $ai * $ai}]
        set sum(u) [expr {$sum(u) + $yr}]
        set sum(up) [expr {$sum(up) + $yr * $ar}]
        set sum(vq) [expr {$sum(vq) + $yi * $ai}]
    }
    if {$n < 3} {
        error "too few points between $fit_from and $fit_to Hz to fit the feedback network"
    }
    set determinant [expr {$n * ($sum(pp) + $sum(q2)) - $sum(p) * $sum(p)}]
    set feedback [expr {($n * ($sum(up) + $sum(vq)) - $sum(p) * $sum(u)) / $determinant}]
    set total [expr {($sum(u) - $feedback * $sum(p)) / $n}]
    if {$feedback <= 0 || $total <= $feedback} {
        error "the fitted feedback network is not physical (C_f $feedback F, C_in + C_f $total F)"
    }
    set beta [expr {$feedback / $total}]
    set loop {}
    foreach point $points {
        lassign $point f ar ai
        lappend loop [list $f [expr {$ar * $beta}] [expr {$ai * $beta}]]
    }
    list $loop $feedback $total
}

# phase margin at the first fall of |L| through 1, with the phase unwrapped from low frequency
proc loop::margin {loop} {
    set previous ""
    set offset 0.0
    foreach point $loop {
        lassign $point f lr li
        set magnitude [expr {hypot($lr, $li)}]
        set phase [expr {atan2($li, $lr) * 180 / acos(-1) + $offset}]
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            while {$phase - $p0 > 180} { set phase [expr {$phase - 360}]; set offset [expr {$offset - 360}] }
            while {$phase - $p0 < -180} { set phase [expr {$phase + 360}]; set offset [expr {$offset + 360}] }
            if {$m0 >= 1 && $magnitude < 1} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossing [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
                return [list [expr {180 + $p0 + $share * ($phase - $p0)}] $crossing]
            }
        } elseif {$magnitude < 1} {
            error "the loop gain is below 1 at the lowest frequency"
        }
        set previous [list $f $magnitude $phase]
    }
    error "the loop gain never falls below 1"
}

proc loop::figures {path} {
    variable cases
    set rows [measure::read_columns $path [expr {6 * [llength $cases]}]]
    set frequencies [measure::column $rows 0]
    set figures [dict create]
    set margins {}
    set column 0
    foreach name $cases {
        set in_re [measure::column $rows [expr {$column + 1}]]
        set in_im [measure::column $rows [expr {$column + 2}]]
        set out_re [measure::column $rows [expr {$column + 4}]]
        set out_im [measure::column $rows [expr {$column + 5}]]
        incr column 6
        lassign [gain $frequencies $in_re $in_im $out_re $out_im] loop feedback total
        lassign [margin $loop] degrees crossing
        dict set figures pm_${name}_deg $degrees
        dict set figures unity_${name}_mhz [expr {$crossing * 1e-6}]
        dict set figures c_feedback_${name}_ff [expr {$feedback * 1e15}]
        lappend margins $degrees
    }
    dict set figures pm_deg [measure::worst $margins min]
    return $figures
}

if {[info script] eq $::argv0} {
    frames::bench {
        frames::report [loop::figures [file join [frames::run_folder] loop.txt]]
    }
}
