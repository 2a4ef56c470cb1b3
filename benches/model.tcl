set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_extract.tcl]

proc stop {message} {
    puts "model bench stopped: [string map {"=" ""} $message]"
    puts stderr $message
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
    return $::env($name)
}

# "sample" measures the parameters on the run's mismatch sample, and compares the model's
# cmrr and offset with the transistors' on it
set sampled [expr {$argv eq "sample"}]
if {!$sampled && [llength $argv] > 0} {
    stop "unknown arguments: $argv"
}

set run_dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd [environment SIGNOFF_VDD]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}
file mkdir $run_dir
if {$sampled} {
    set seed [environment SIGNOFF_SEED]
    if {![regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} [join [extract::read_lines $header] "\n"]]} {
        stop "the header $header draws no mismatch, so there is no sample to compare"
    }
}

# one thread and the same compatibility mode as the plain benches
set channel [open [file join $run_dir .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
close $channel

# copy a deck into the run folder with the corner's header and cells in front of it
# and its own includes made absolute
proc prepare {deck name} {
    set lines [extract::read_lines $deck]
    set folder [file dirname $deck]
    set out [list [lindex $lines 0] ".include $::header" ".include $::netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set path [file normalize [file join $folder [string trim $path {"'}]]]
            if {![file readable $path]} {
                stop "$deck includes $path, which cannot be read"
            }
            set line ".include $path"
        }
        lappend out $line
    }
    set copy [file join $::run_dir $name.spice]
    set channel [open $copy w]
    puts $channel [join $out "\n"]
    close $channel
    return $copy
}

proc simulate {deck name} {
    set copy [prepare $deck $name]
    set log [file join $::run_dir $name.log]
    set here [pwd]
    cd $::run_dir
    set status [catch {exec ngspice -b $copy >& $log} message]
    cd $here
    if {$status} {
        stop "ngspice failed on $name ($message), see $log"
    }
    set errors [extract::log_errors $log]
    if {[llength $errors] > 0} {
        stop "ngspice reported errors in $name, first: [lindex $errors 0] (see $log)"
    }
    return [extract::figures $log]
}

if {[catch {
    set benches [file join $root benches]
    set decks [file join $benches model]

    # transistor figures from the channel's own benches; a bench that withholds a figure
    # (wakeup does for a channel far from its gain) leaves the others to be printed
    set transistor [dict create]
    set withheld {}
    set channel_benches {gain {gain_db bandwidth_khz} noise noise_uvrms wakeup wakeup_us}
    foreach {bench names} [expr {$sampled ? {} : $channel_benches}] {
        set figures [simulate [file join $benches $bench.spice] $bench]
        foreach name $names {
            if {[dict exists $figures $name]} {
                dict set transistor $name [dict get $figures $name]
            } else {
                lappend withheld "the $bench bench gave no $name"
            }
        }
    }
    if {!$sampled && ![dict exists $transistor gain_db]} {
        extract::fail "the gain bench gave no gain_db"
    }

    # stage gains at low frequency, and the poles of the open loop that they make together
    set stage_figures [simulate [file join $decks stages.spice] stages]
    set stages [extract::table [file join $run_dir stages.dat]]
    set stage_frequency [extract::column $stages frequency]
    foreach stage {a1 a2} {
        set magnitude [extract::column $stages $stage]
        extract::inverting $magnitude [extract::column $stages ${stage}_real] $stage
        set gain_$stage [lindex $magnitude 0]
    }
    lassign [extract::open_loop $stage_frequency [extract::column $stages open_real] \
        [extract::column $stages open_imag] "open loop"] open_gain pole1 pole2
    set acd1 [extract::figure $stage_figures acd1 stages]

    # first-stage offset, what the open loop's gain leaves across the stage-1 input removed
    set offset_figures [simulate [file join $decks offset.spice] offset]
    set vos1 [extract::input_offset [extract::figure $offset_figures out_dc offset] \
        [extract::figure $offset_figures sum_dc offset] $open_gain]

    # feedback network, each branch at 100 Hz and the rf corner with cf
    simulate [file join $decks network.spice] network
    set network [extract::table [file join $run_dir network.dat]]
    set frequency [extract::column $network frequency]
    if {abs([lindex $frequency 0] - 100.0) > 1e-6} {
        extract::fail "the network sweep starts at [lindex $frequency 0] Hz, not 100 Hz"
    }
    foreach half {p n} {
        set rin_$half [lindex [extract::column $network rin_$half] 0]
        lassign [extract::one_pole $frequency [extract::column $network rf_$half] rf_$half] rf_$half corner_$half
        set cf_$half [expr {1.0 / (2 * acos(-1) * [set rf_$half] * [set corner_$half])}]
    }
    set cf [expr {($cf_p + $cf_n) / 2}]

    # On a sample the four copies of rfb in the network deck draw mismatch of their own, so
    # each half's rf/rin is read in the channel, and scaled by the deck's mean rin.
    if {$sampled} {
        set rin [expr {($rin_p + $rin_n) / 2}]
        foreach half {p n} {
            set rin_$half $rin
            set rf_$half [expr {$rin * [extract::figure $offset_figures ratio_$half offset]}]
        }
    }

    # static transfer, as a 5th-order polynomial and as the loop's excess input; the sample
    # leaves it out, because its cmrr and offset do not depend on it
    set k [expr {0.5 * ($rf_p / ($rf_p + $rin_p + 2500.0) + $rf_n / ($rf_n + $rin_n + 2500.0))}]
    if {$sampled} {
        lassign {0.0 0.0 0.0 0.0 0.0} nl2 nl3 nl4 nl5 nl_span
    } else {
        simulate [file join $decks transfer.spice] transfer
        set transfer [extract::table [file join $run_dir transfer.dat]]
        set imbalances [extract::column $transfer imbalance]
        set outputs [extract::column $transfer output]
        lassign [extract::loop_excess $imbalances $outputs $k "static transfer"] nl2 nl3 nl4 nl5 nl_span
        set static_thd [extract::sine_thd [extract::polynomial $imbalances $outputs 5 "static transfer"] 10e-3 "static transfer"]
    }

    # summing-node capacitance at the closed loop's own -3 dB frequency, where it sets the
    # bandwidth; it falls at higher frequencies as the Miller effect of stage 1 fades
    set out_real [extract::column $stages out_real]
    set out_imag [extract::column $stages out_imag]
    set closed [lmap x $out_real y $out_imag {expr {hypot($x, $y)}}]
    set closed_bandwidth [lindex [extract::one_pole $stage_frequency $closed "closed loop"] 1]
    # the source is two 5 kohm bridge arms in parallel
    set csum [extract::summing_capacitance $stage_frequency \
        [extract::column $stages sum_real] [extract::column $stages sum_imag] $out_real $out_imag \
        [expr {($rin_p + $rin_n) / 2}] 2500.0 [expr {($rf_p + $rf_n) / 2}] $cf $closed_bandwidth "summing node"]

    # noise density, fitted over the band that the noise figure integrates
    simulate [file join $decks noise_density.spice] noise_density
    set density [extract::table [file join $run_dir noise_density.dat]]
    lassign [extract::flicker_fit [extract::column $density frequency] [extract::column $density density] 0.5 100 "noise density"] en_white fc

    # currents, bias start and output common mode
    set supply_figures [simulate [file join $decks supply.spice] supply]
    set idd_on [extract::figure $supply_figures idd_on supply]
    set idd_pd [extract::figure $supply_figures idd_pd supply]
    set vocm [extract::figure $supply_figures vocm supply]
    set supply [extract::table [file join $run_dir supply.dat]]
    # The bias start is the time from which the supply current stays above half its final value.
    # The current overshoots by up to 20% for several microseconds while the common-mode loops
    # settle, and the channel's loop already runs through that overshoot.
    set t_bias [extract::rise_time [extract::column $supply time] [extract::column $supply supply] \
        10e-6 $idd_on 0.5 "supply current after release"]

    # railed outputs
    set rails_figures [simulate [file join $decks rails.spice] rails]
    lassign [extract::rails \
        [list [extract::figure $rails_figures rising_high rails] [extract::figure $rails_figures falling_high rails]] \
        [list [extract::figure $rails_figures rising_low rails] [extract::figure $rails_figures falling_low rails]]] \
        vout_lo vout_hi

    # parameters, each held to a range that any working corner stays inside
    set parameters [list \
        DB_VDD [extract::check_range vdd $vdd 2.9 3.7] \
        DB_A1 [extract::check_range a1 $gain_a1 100 1e5] \
        DB_POLE1_HZ [extract::check_range pole1_hz $pole1 1 1e5] \
        DB_A2 [extract::check_range a2 $gain_a2 10 1e4] \
        DB_POLE2_HZ [extract::check_range pole2_hz $pole2 1e5 1e9] \
        DB_RIN_P [extract::check_range rin_p $rin_p 30e3 80e3] \
        DB_RIN_N [extract::check_range rin_n $rin_n 30e3 80e3] \
        DB_RF_P [extract::check_range rf_p $rf_p 3e6 8e6] \
        DB_RF_N [extract::check_range rf_n $rf_n 3e6 8e6] \
        DB_CF [extract::check_range cf $cf 0.2e-12 2e-12] \
        DB_CSUM [extract::check_range csum $csum 0.5e-12 50e-12] \
        DB_ACD1 [extract::check_range acd1 $acd1 -0.1 0.1] \
        DB_VOS1 [extract::check_range vos1 $vos1 -0.02 0.02] \
        DB_NL2 [extract::check_range nl2 $nl2 -1e-2 1e-2] \
        DB_NL3 [extract::check_range nl3 $nl3 -1e-2 1e-2] \
        DB_NL4 [extract::check_range nl4 $nl4 -1e-2 1e-2] \
        DB_NL5 [extract::check_range nl5 $nl5 -1e-2 1e-2] \
        DB_NL_SPAN [extract::check_range nl_span $nl_span 0 [expr {2 * $vdd}]] \
        DB_EN_WHITE [extract::check_range en_white $en_white 1e-9 1e-6] \
        DB_FC_HZ [extract::check_range fc_hz $fc 0 1e5] \
        DB_T_BIAS [extract::check_range t_bias $t_bias 0 100e-6] \
        DB_IDD_ON [extract::check_range idd_on $idd_on 20e-6 300e-6] \
        DB_IDD_PD [extract::check_range idd_pd $idd_pd -1e-9 1e-6] \
        DB_VOCM [extract::check_range vocm $vocm [expr {0.3 * $vdd}] [expr {0.7 * $vdd}]] \
        DB_VOUT_LO [extract::check_range vout_lo $vout_lo -0.1 [expr {0.3 * $vdd}]] \
        DB_VOUT_HI [extract::check_range vout_hi $vout_hi [expr {0.7 * $vdd}] [expr {$vdd + 0.1}]]]

    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    set channel [open [file join $run_dir model_params.svh] w]
    if {$sampled} {
        puts $channel "// written by benches/model.tcl from the block runs at corner $corner, mismatch seed $seed"
    } else {
        puts $channel "// written by benches/model.tcl from the block runs at corner $corner"
    }
    foreach {name value} $parameters {
        puts $channel "`define $name [format %.9g $value]"
    }
    close $channel

    # transistors' cmrr and offset on the sample, from the cmrr deck
    if {$sampled} {
        set cmrr_figures [simulate [file join $benches cmrr.spice] cmrr]
        set cmrr_least [extract::figure $cmrr_figures cmrr_db cmrr]
        set offset_mv [extract::figure $cmrr_figures offset_mv cmrr]
        set cmrr_balanced [extract::log_value [file join $run_dir cmrr.log] \
            {^cmrr at common-mode shift 0 V: (\S+) dB$} "cmrr at the bridge's own common mode"]

        # both decks hold the channel alike, so a different draw shows as a different offset
        set offset_out_mv [expr {1e3 * [extract::figure $offset_figures out_dc offset] / 100.0}]
        if {abs($offset_out_mv - $offset_mv) > 1e-6 + 1e-6 * abs($offset_mv)} {
            extract::fail "the offset deck reads [format %.6g $offset_out_mv] mV and the cmrr deck [format %.6g $offset_mv] mV, so they drew different samples"
        }
    }

    # real-number model
    set testbench [expr {$sampled ? "dunlin_bridge_sample_tb.sv" : "dunlin_bridge_tb.sv"}]
    set compile_log [file join $run_dir iverilog.log]
    if {[catch {exec iverilog -g2012 -I $run_dir -I [file join $root model] -o [file join $run_dir model.vvp] \
            [file join $root model dunlin_bridge.sv] [file join $root model $testbench] >& $compile_log} message]} {
        stop "iverilog failed ($message), see $compile_log"
    }
    set model_log [file join $run_dir vvp.log]
    if {[catch {exec vvp -n [file join $run_dir model.vvp] >& $model_log} message]} {
        stop "the model failed ($message), see $model_log"
    }
    set model [extract::figures $model_log]
    set model_figures {}
    set model_names {model_gain_db model_thd_db model_bandwidth_khz model_noise_uvrms model_wakeup_us model_idd_ua model_idd_pd_na}
    if {$sampled} {
        set model_names {model_cmrr_db model_offset_mv}
    }
    foreach name $model_names {
        lappend model_figures $name [extract::figure $model $name model]
    }
} message]} {
    stop $message
}

# figures
set printed [list \
    a1_db [expr {20 * log10($gain_a1)}] \
    a2_db [expr {20 * log10($gain_a2)}] \
    open_loop_db [expr {20 * log10($open_gain)}] \
    pole1_hz $pole1 \
    pole2_mhz [expr {$pole2 / 1e6}] \
    rin_kohm [expr {($rin_p + $rin_n) / 2e3}] \
    rin_p_kohm [expr {$rin_p / 1e3}] \
    rin_n_kohm [expr {$rin_n / 1e3}] \
    rf_mohm [expr {($rf_p + $rf_n) / 2e6}] \
    rf_p_mohm [expr {$rf_p / 1e6}] \
    rf_n_mohm [expr {$rf_n / 1e6}] \
    cf_pf [expr {$cf * 1e12}] \
    csum_pf [expr {$csum * 1e12}] \
    acd1 $acd1 \
    vos1_uv [expr {$vos1 * 1e6}] \
    nl2 $nl2 \
    nl3 $nl3 \
    nl4 $nl4 \
    nl5 $nl5 \
    nl_span_v $nl_span \
    en_white_nv [expr {$en_white * 1e9}] \
    fc_hz $fc \
    t_bias_us [expr {$t_bias * 1e6}] \
    idd_on_ua [expr {$idd_on * 1e6}] \
    idd_pd_na [expr {$idd_pd * 1e9}] \
    vocm_v $vocm \
    vout_lo_v $vout_lo \
    vout_hi_v $vout_hi]
lappend printed {*}$transistor {*}$model_figures
if {!$sampled} {
    lappend printed static_thd_db $static_thd
}
foreach {name value} $printed {
    puts "$name = [format %.6g $value]"
}

# the transistors' cmrr at the bridge's own common mode is the one that the model's matches,
# because the model's conversion does not change with the common mode
if {$sampled} {
    set model_offset [dict get $model_figures model_offset_mv]
    set model_cmrr [dict get $model_figures model_cmrr_db]
    puts "cmrr_db = [format %.6g $cmrr_least]"
    puts "cmrr_balanced_db = [format %.6g $cmrr_balanced]"
    puts "offset_mv = [format %.6g $offset_mv]"
    puts "cmrr_error_db = [format %.6g [expr {$model_cmrr - $cmrr_balanced}]]"
    puts "offset_error_uv = [format %.6g [expr {1e3 * abs($model_offset - $offset_mv)}]]"
    exit 0
}
if {[llength $withheld] > 0} {
    stop "no agreement figure, because [join $withheld { and }]"
}
puts "gain_error_db = [format %.6g [expr {abs([dict get $model_figures model_gain_db] - [dict get $transistor gain_db])}]]"
