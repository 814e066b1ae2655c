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
