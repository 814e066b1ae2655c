# ------------------------------------------------------------------------------
# rf.tcl   Noise figure, match, stability and linearity figures
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

# The source resistor of the run must be noiseless (noisy=0), so the 290 K
# reference holds at every simulation temperature.
proc hfmeas::nf_db {inoise rs} {
    variable boltzmann
    variable reference_temp
    set inoise [Number $inoise "nf_db input noise"]
    set rs     [Number $rs "nf_db source resistance"]
    if {$inoise < 0.0} {
        error "nf_db: input noise $inoise is negative"
    }
    if {$rs <= 0.0} {
        error "nf_db: source resistance $rs is not positive"
    }
    set factor [expr {1.0 + $inoise * $inoise / (4.0 * $boltzmann * $reference_temp * $rs)}]
    return [expr {10.0 * log10($factor)}]
}

# ------------------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------------------

proc hfmeas::s11_db {re im {z0 50.0}} {
    set z  [Complex [list $re $im] "s11_db impedance"]
    set z0 [Number $z0 "s11_db reference"]
    if {$z0 <= 0.0} {
        error "s11_db: reference impedance $z0 is not positive"
    }
    set sum [cadd $z $z0]
    if {[cabs $sum] == 0.0} {
        error "s11_db: impedance $re,$im shorts the reference"
    }
    return [db20 [cdiv [csub $z $z0] $sum]]
}

# The port is driven through a 50 ohm source of EMF vemf, which gives
# vport = vemf (1 + S11) / 2.
proc hfmeas::s11_from_port {vport vemf} {
    set vport [Complex $vport "s11_from_port port voltage"]
    set vemf  [Complex $vemf "s11_from_port EMF"]
    if {[cabs $vemf] == 0.0} {
        error "s11_from_port: EMF is zero"
    }
    return [csub [cscale [cdiv $vport $vemf] 2.0] 1.0]
}

# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

proc hfmeas::rollett_k {s11 s12 s21 s22} {
    foreach name {s11 s12 s21 s22} {
        set $name [Complex [set $name] "rollett_k [string toupper $name]"]
    }
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0.0} {
        error "rollett_k: S12 S21 is zero, so K is not defined"
    }
    set delta [cabs [csub [cmul $s11 $s22] [cmul $s12 $s21]]]
    set a11   [cabs $s11]
    set a22   [cabs $s22]
    return [expr {(1.0 - $a11 * $a11 - $a22 * $a22 + $delta * $delta) / (2.0 * $loop)}]
}

# K from two driven copies of a two-port behind 50 ohm sources: copy a driven
# at port 1 by EMF ea with port 2 terminated, copy b driven at port 2 by eb
# with port 1 terminated, v1 and v2 the port voltages of each.
proc hfmeas::rollett_k_copies {ea v1a v2a eb v1b v2b} {
    set s11 [s11_from_port $v1a $ea]
    set s21 [cscale [cdiv $v2a $ea] 2.0]
    set s22 [s11_from_port $v2b $eb]
    set s12 [cscale [cdiv $v1b $eb] 2.0]
    return [rollett_k $s11 $s12 $s21 $s22]
}

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

proc hfmeas::iip3_cubic_dbm {a1 a3 {r0 50.0}} {
    variable milliwatt
    set a1 [Number $a1 "iip3_cubic_dbm a1"]
    set a3 [Number $a3 "iip3_cubic_dbm a3"]
    set r0 [Number $r0 "iip3_cubic_dbm r0"]
    if {$a1 == 0.0 || $a3 == 0.0} {
        error "iip3_cubic_dbm: a1 ($a1) and a3 ($a3) must both be non-zero"
    }
    if {$r0 <= 0.0} {
        error "iip3_cubic_dbm: reference resistance $r0 is not positive"
    }
    return [expr {10.0 * log10((4.0 / 3.0) * abs($a1 / $a3) / (2.0 * $r0 * $milliwatt))}]
}

# Fits Y1/A = a1 + (3/4) a3 A^2 by least squares. Complex amplitudes and
# fundamentals are taken by magnitude, so a1 comes out positive and a3 is
# negative for a compressive stage.
proc hfmeas::compression_fit {amplitudes fundamentals} {
    set count [llength $amplitudes]
    if {$count != [llength $fundamentals]} {
        error "compression_fit: $count amplitudes but [llength $fundamentals] fundamentals"
    }
    if {$count < 2} {
        error "compression_fit: needs two or more points, got $count"
    }

    set xs {}
    set ys {}
    foreach amplitude $amplitudes fundamental $fundamentals {
        set a [cabs $amplitude]
        if {$a <= 0.0} {
            error "compression_fit: amplitude '$amplitude' is zero"
        }
        lappend xs [expr {$a * $a}]
        lappend ys [expr {[cabs $fundamental] / $a}]
    }

    set xMean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set yMean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xMean) ** 2}]
        set sxy [expr {$sxy + ($x - $xMean) * ($y - $yMean)}]
    }
    if {$sxx <= 1e-12 * $xMean * $xMean * $count} {
        error "compression_fit: amplitudes do not spread, so the fit is singular"
    }
    set slope [expr {$sxy / $sxx}]
    set a1 [expr {$yMean - $slope * $xMean}]
    set a3 [expr {4.0 * $slope / 3.0}]
    return [list $a1 $a3]
}

proc hfmeas::iip3_two_tone_dbm {pin fundamental im3} {
    set pin         [Number $pin "iip3_two_tone_dbm input power"]
    set fundamental [Number $fundamental "iip3_two_tone_dbm fundamental"]
    set im3         [Number $im3 "iip3_two_tone_dbm IM3"]
    return [expr {$pin + ($fundamental - $im3) / 2.0}]
}

# ------------------------------------------------------------------------------
# Available power
# ------------------------------------------------------------------------------

# A matched port carries half the source EMF, so the available power is
# EMF^2 / 8 R0. Taking EMF^2 / 2 R0 reads every intercept 6.02 dB high.
proc hfmeas::available_dbm {emf {r0 50.0}} {
    variable milliwatt
    set emf [Number $emf "available_dbm EMF"]
    set r0  [Number $r0 "available_dbm source resistance"]
    if {$emf <= 0.0} {
        error "available_dbm: EMF amplitude $emf is not positive"
    }
    if {$r0 <= 0.0} {
        error "available_dbm: source resistance $r0 is not positive"
    }
    return [expr {10.0 * log10($emf * $emf / (8.0 * $r0 * $milliwatt))}]
}

# EMF amplitude of a source whose available power is DBM, the inverse of
# available_dbm, for setting tone levels
proc hfmeas::emf_of_dbm {dbm {r0 50.0}} {
    variable milliwatt
    set dbm [Number $dbm "emf_of_dbm power"]
    set r0  [Number $r0 "emf_of_dbm source resistance"]
    if {$r0 <= 0.0} {
        error "emf_of_dbm: source resistance $r0 is not positive"
    }
    return [expr {sqrt(8.0 * $r0 * $milliwatt * 10.0 ** ($dbm / 10.0))}]
}

# ------------------------------------------------------------------------------
# Compression against the source EMF
# ------------------------------------------------------------------------------

proc hfmeas::iip3_emf_dbm {a1 a3 {r0 50.0}} {
    set a1 [Number $a1 "iip3_emf_dbm A1"]
    set a3 [Number $a3 "iip3_emf_dbm A3"]
    if {$a1 == 0.0 || $a3 == 0.0} {
        error "iip3_emf_dbm: A1 ($a1) and A3 ($a3) must both be non-zero"
    }
    return [available_dbm [expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}] $r0]
}

proc hfmeas::compression_residual_db {emfs fundamentals a1 a3} {
    set a1 [Number $a1 "compression_residual_db A1"]
    set a3 [Number $a3 "compression_residual_db A3"]
    set count [llength $emfs]
    if {$count != [llength $fundamentals]} {
        error "compression_residual_db: $count EMFs but [llength $fundamentals] fundamentals"
    }
    if {$count == 0} {
        error "compression_residual_db: no points"
    }

    set largest 0.0
    set index   0
    foreach emf $emfs fundamental $fundamentals {
        set emf      [cabs [Complex $emf "compression_residual_db EMF $index"]]
        set measured [cabs [Complex $fundamental "compression_residual_db fundamental $index"]]
        set model    [expr {abs($a1 * $emf + 0.75 * $a3 * $emf ** 3)}]
        if {$measured == 0.0} {
            error "compression_residual_db: fundamental $index is zero"
        }
        if {$model == 0.0} {
            error "compression_residual_db: the fitted cubic has no fundamental at EMF $emf"
        }
        set largest [expr {max($largest, abs(20.0 * log10($measured / $model)))}]
        incr index
    }
    return $largest
}

# Fits Y1/E = a1 + (3/4) a3 E^2 with complex a1 and a3, the real and the
# imaginary part each by least squares, so a cubic whose fundamental is out
# of phase with the linear output (AM to PM) is fitted whole. Returns {a1 a3}
# as {re im} pairs; |a1| and |a3| give the intercept.
proc hfmeas::phasor_compression_fit {emfs fundamentals} {
    set count [llength $emfs]
    if {$count != [llength $fundamentals]} {
        error "phasor_compression_fit: $count EMFs but [llength $fundamentals] fundamentals"
    }
    if {$count < 3} {
        error "phasor_compression_fit: needs three or more points, got $count"
    }

    set xs {}
    set res {}
    set ims {}
    set index 0
    foreach emf $emfs fundamental $fundamentals {
        set emf [Number $emf "phasor_compression_fit EMF $index"]
        if {$emf <= 0.0} {
            error "phasor_compression_fit: EMF $index is $emf, not positive"
        }
        lassign [Complex $fundamental "phasor_compression_fit fundamental $index"] re im
        lappend xs  [expr {$emf * $emf}]
        lappend res [expr {$re / $emf}]
        lappend ims [expr {$im / $emf}]
        incr index
    }

    set xMean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set sxx 0.0
    foreach x $xs {
        set sxx [expr {$sxx + ($x - $xMean) ** 2}]
    }
    if {$sxx <= 1e-12 * $xMean * $xMean * $count} {
        error "phasor_compression_fit: EMFs do not spread, so the fit is singular"
    }
    set a1 {}
    set a3 {}
    foreach ys [list $res $ims] {
        set yMean [expr {[tcl::mathop::+ {*}$ys] / $count}]
        set sxy 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + ($x - $xMean) * ($y - $yMean)}]
        }
        set slope [expr {$sxy / $sxx}]
        lappend a1 [expr {$yMean - $slope * $xMean}]
        lappend a3 [expr {4.0 * $slope / 3.0}]
    }
    return [list $a1 $a3]
}

# Largest misfit of the phasor fit over the points, as 20 log10(1 + |Y - Yfit| / |Yfit|)
proc hfmeas::phasor_residual_db {emfs fundamentals a1 a3} {
    set a1 [Complex $a1 "phasor_residual_db A1"]
    set a3 [Complex $a3 "phasor_residual_db A3"]
    set count [llength $emfs]
    if {$count != [llength $fundamentals]} {
        error "phasor_residual_db: $count EMFs but [llength $fundamentals] fundamentals"
    }
    if {$count == 0} {
        error "phasor_residual_db: no points"
    }
    set largest 0.0
    set index 0
    foreach emf $emfs fundamental $fundamentals {
        set emf [Number $emf "phasor_residual_db EMF $index"]
        set measured [Complex $fundamental "phasor_residual_db fundamental $index"]
        set fitted [cadd [cscale $a1 $emf] [cscale $a3 [expr {0.75 * $emf ** 3}]]]
        if {[cabs $fitted] == 0.0} {
            error "phasor_residual_db: the fitted cubic has no fundamental at EMF $emf"
        }
        set misfit [expr {[cabs [csub $measured $fitted]] / [cabs $fitted]}]
        set largest [expr {max($largest, 20.0 * log10(1.0 + $misfit))}]
        incr index
    }
    return $largest
}

proc hfmeas::p1db_dbm {emfs fundamentals {r0 50.0}} {
    set count [llength $emfs]
    if {$count != [llength $fundamentals]} {
        error "p1db_dbm: $count EMFs but [llength $fundamentals] fundamentals"
    }
    if {$count < 3} {
        error "p1db_dbm: needs three or more points, got $count"
    }

    set points {}
    set index  0
    foreach emf $emfs fundamental $fundamentals {
        set emf    [cabs [Complex $emf "p1db_dbm EMF $index"]]
        set output [cabs [Complex $fundamental "p1db_dbm fundamental $index"]]
        if {$emf == 0.0 || $output == 0.0} {
            error "p1db_dbm: point $index has a zero EMF or fundamental"
        }
        lappend points [list $emf [available_dbm $emf $r0] [expr {20.0 * log10($output / $emf)}]]
        incr index
    }
    set points [lsort -real -index 0 $points]

    # first level 1 dB down
    lassign [lindex $points 0] previousEmf previousPin previousGain
    set target [expr {$previousGain - 1.0}]
    set lowest $previousGain
    foreach point [lrange $points 1 end] {
        lassign $point emf pin gain
        if {$emf == $previousEmf} {
            error "p1db_dbm: EMF $emf is given twice"
        }
        if {$gain <= $target} {
            return [expr {$previousPin + ($pin - $previousPin) * ($previousGain - $target) / ($previousGain - $gain)}]
        }
        set lowest       [expr {min($lowest, $gain)}]
        set previousEmf  $emf
        set previousPin  $pin
        set previousGain $gain
    }
    error [format "p1db_dbm: gain falls only %.3f dB up to %.2f dBm" \
               [expr {$target + 1.0 - $lowest}] $previousPin]
}

# ------------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------------

# The window must hold whole periods of both tones and both products. An IM3
# product below 1e-9 of its tone (180 dB down) is rounding residue of a linear
# stage, not distortion, so it fails as zero.
proc hfmeas::two_tone {times values f1 f2 t0 t1 emf1 emf2 {r0 50.0}} {
    set f1   [Number $f1 "two_tone F1"]
    set f2   [Number $f2 "two_tone F2"]
    set emf1 [Number $emf1 "two_tone EMF1"]
    set emf2 [Number $emf2 "two_tone EMF2"]
    if {$f1 <= 0.0 || $f1 >= $f2} {
        error "two_tone: tones F1 $f1 and F2 $f2 are not in the order 0 < F1 < F2"
    }
    if {$f2 >= 2.0 * $f1} {
        error "two_tone: F2 $f2 is at or above twice F1 $f1, so 2F1-F2 is not a frequency"
    }
    if {$emf1 <= 0.0 || $emf2 <= 0.0} {
        error "two_tone: tone EMFs $emf1 and $emf2 must both be positive"
    }

    set lowerFrequency [expr {2.0 * $f1 - $f2}]
    set upperFrequency [expr {2.0 * $f2 - $f1}]
    set fundamental1 [cabs [fourier $times $values $f1 $t0 $t1]]
    set fundamental2 [cabs [fourier $times $values $f2 $t0 $t1]]
    set im3Lower     [cabs [fourier $times $values $lowerFrequency $t0 $t1]]
    set im3Upper     [cabs [fourier $times $values $upperFrequency $t0 $t1]]

    foreach {tone im3 frequency} [list $fundamental1 $im3Lower $lowerFrequency \
                                       $fundamental2 $im3Upper $upperFrequency] {
        if {$tone == 0.0} {
            error "two_tone: a tone beside the product at $frequency Hz is zero"
        }
        if {$im3 <= 1e-9 * $tone} {
            error "two_tone: IM3 at $frequency Hz is zero ($im3 V against a $tone V tone)"
        }
    }

    # intercept EMF of each side
    set product  [expr {$emf1 * $emf2}]
    set lowerDbm [available_dbm [expr {sqrt($fundamental1 / $im3Lower * $product)}] $r0]
    set upperDbm [available_dbm [expr {sqrt($fundamental2 / $im3Upper * $product)}] $r0]
    return [dict create \
        iip3_dbm     [expr {min($lowerDbm, $upperDbm)}] \
        lower_dbm    $lowerDbm \
        upper_dbm    $upperDbm \
        pin1_dbm     [available_dbm $emf1 $r0] \
        pin2_dbm     [available_dbm $emf2 $r0] \
        fundamental1 $fundamental1 \
        fundamental2 $fundamental2 \
        im3_lower    $im3Lower \
        im3_upper    $im3Upper]
}
