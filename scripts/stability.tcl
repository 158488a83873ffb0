# Geometric stability factors

source [file join [file dirname [info script]] measure_lib.tcl]

set usage "stability.tcl FILE -band {LOW HIGH}"

# Return mu for the port whose reflection is sa, the other port being sb
proc geometric {sa sb delta loop frequency name} {
    set denominator [expr {[measure::magnitude \
        [measure::subtract $sb [measure::multiply $delta [measure::conjugate $sa]]]] \
        + [measure::magnitude $loop]}]
    if {$denominator == 0} {
        error "$name is undefined at $frequency Hz (zero denominator)"
    }
    set magnitude [measure::magnitude $sa]
    expr {(1 - $magnitude * $magnitude) / $denominator}
}

measure::main {
    set options [measure::options $argv $usage {file} {-band}]
    lassign [measure::interval [dict get $options -band] -band] low high

    # read the S-parameters
    measure::note "reading [dict get $options file]"
    set table [wrdata::read [dict get $options file]]
    set frequencies [wrdata::ascending $table]
    measure::bracket $frequencies $low "-band low"
    measure::bracket $frequencies $high "-band high"
    set s11 [wrdata::complex $table s_1_1]
    set s12 [wrdata::complex $table s_1_2]
    set s21 [wrdata::complex $table s_2_1]
    set s22 [wrdata::complex $table s_2_2]

    # scan the points inside the band
    set count 0
    foreach frequency $frequencies a $s11 b $s12 c $s21 d $s22 {
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        set loop [measure::multiply $b $c]
        set delta [measure::subtract [measure::multiply $a $d] $loop]
        set mu [geometric $a $d $delta $loop $frequency mu]
        set muPrime [geometric $d $a $delta $loop $frequency mu_prime]
        if {$count == 0 || $mu < $muMin} {
            set muMin $mu
            set muMinFrequency $frequency
        }
        if {$count == 0 || $muPrime < $muPrimeMin} {
            set muPrimeMin $muPrime
        }
        incr count
    }
    if {$count == 0} {
        error "no data points between $low and $high Hz"
    }
    measure::note "$count points from $low to $high Hz"

    measure::report [list \
        mu_min $muMin \
        mu_prime_min $muPrimeMin \
        mu_min_freq $muMinFrequency]
}
