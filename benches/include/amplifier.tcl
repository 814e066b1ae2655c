# ------------------------------------------------------------------------------
# amplifier.tcl   Run and operating-point helpers of the command benches
# ------------------------------------------------------------------------------

# Each bench defines Fail and sets folder, amplifier and op before it calls these.

proc Spiceinit {} {
    global folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"
    close $channel
}

# The top level's own file, unless the netlist holds the macro extracted whole
proc Top {} {
    global amplifier top
    if {[dict get $amplifier flat]} {
        return ""
    }
    return ".include $top"
}

proc Run {name text} {
    global folder
    if {[catch {hfmeas::amplifier::simulate $folder $name $text} message]} {
        Fail $message
    }
}

proc Plot {file} {
    global folder
    if {[catch {hfmeas::raw::plot [hfmeas::raw::read [file join $folder $file]] *} plot]} {
        Fail $plot
    }
    return $plot
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

proc Members {class} {
    global amplifier
    if {[catch {hfmeas::amplifier::members $amplifier $class} keys]} {
        Fail $keys
    }
    return $keys
}

proc Sum {class quantity} {
    global amplifier op
    if {[catch {hfmeas::amplifier::sum $amplifier $op $class $quantity} total]} {
        Fail $total
    }
    return $total
}

proc Terminal {key pin} {
    global amplifier op
    if {[catch {hfmeas::amplifier::terminal $amplifier $op $key $pin} voltage]} {
        Fail $voltage
    }
    return $voltage
}

proc Op {name} {
    global op
    if {[catch {hfmeas::amplifier::value $op $name} value]} {
        Fail $value
    }
    return $value
}

# Followers whose body is not at their source add gmbs to their node.
proc BodyLoad {class} {
    global amplifier
    set total 0.0
    foreach key [Members $class] {
        lassign [dict get $amplifier devices $key nodes] drain gate source body
        if {$body ne $source} {
            set total [expr {$total + [Op ${key}_gmbs]}]
        }
    }
    return $total
}

# Gamma of every device key from runs of one device of each kind alone
proc Gammas {header frequency kelvin} {
    global amplifier op folder
    if {[catch {hfmeas::amplifier::gamma_deck $amplifier $op $header $frequency} setup]} {
        Fail $setup
    }
    lassign $setup deck groups names
    Run gamma $deck
    if {[catch {hfmeas::amplifier::gamma_read $folder $groups $names $kelvin} gammas]} {
        Fail $gammas
    }
    return $gammas
}
