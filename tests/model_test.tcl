#!/usr/bin/env tclsh
# usage: tclsh tests/model_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
set model [file join $root model dunlin_bridge.sv]
set testbench [file join $root model dunlin_bridge_tb.sv]
set checks [file join $cases model_checks_tb.sv]
set work [work_folder model]

# compile and run one testbench on one parameter set, with any plusargs; returns {status output}
proc run_model {case params bench args} {
    global work cases model
    set folder [file join $work $case]
    file mkdir $folder
    file copy -force [file join $cases $params] [file join $folder model_params.svh]
    set binary [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -I $folder -I [file dirname $model] -o $binary $model $bench 2>@1} output]} {
        return [list 1 $output]
    }
    set status [catch {exec vvp -n $binary {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc figures_of {output} {
    return [regexp -all -line -inline {^\S+ = \S+$} $output]
}

proc db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# checks one figure of a finished run against an expected value
proc expect {case result name expected tolerance} {
    lassign $result status output
    set value [figure $output $name]
    if {$status != 0 || $value eq ""} {
        report $case 0 "no $name (exit $status): [string range $output 0 400]"
    } else {
        report $case [expr {abs($value - $expected) <= $tolerance}] \
            "$name = $value, expected [format %.4f $expected] within $tolerance"
    }
}

proc expect_refusal {case result} {
    lassign $result status output
    set given [figures_of $output]
    report $case [expr {$status != 0 && [llength $given] == 0}] \
        "exit $status, figures {$given}: [lindex [split [string trim $output] \n] 0]"
}

# expected figures, typed from the parameter sets

set rin 47.0e3
set rf 4.8e6
set cf 0.8e-12
set rsrc 2500.0
set ideal [expr {$rf / ($rin + $rsrc)}]
set pi [expr {acos(-1.0)}]

# in-band power of en^2 (1 + fc/f) over the bins of the 32768-point record at 1 ms
proc band_rms {white corner} {
    set resolution [expr {1.0 / 32.768}]
    set power 0.0
    for {set k 1} {$k < 16384} {incr k} {
        set f [expr {$k * $resolution}]
        if {$f >= 0.5 && $f <= 100.0} {
            set power [expr {$power + $white * $white * (1.0 + $corner / $f) * $resolution}]
        }
    }
    return [expr {sqrt($power) * 1e6}]
}

# |H(f)| of the channel with a two-pole open loop and summing-node capacitance cs:
# H = yi / (yf + (yi + yf + s cs) / A),  A = a0 / ((1 + s/p1) (1 + s/p2))
proc closed_magnitude {f a0 p1 p2 rin rf cf cs} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * $f}]
    set yi [expr {1.0 / ($rin + $::rsrc)}]
    # 1/A as re + j im
    set x1 [expr {$f / $p1}]
    set x2 [expr {$f / $p2}]
    set inverse_re [expr {(1.0 - $x1 * $x2) / $a0}]
    set inverse_im [expr {($x1 + $x2) / $a0}]
    # (yi + yf + s cs) / A with yf = 1/rf + s cf
    set node_re [expr {$yi + 1.0 / $rf}]
    set node_im [expr {$w * ($cf + $cs)}]
    set den_re [expr {1.0 / $rf + $node_re * $inverse_re - $node_im * $inverse_im}]
    set den_im [expr {$w * $cf + $node_re * $inverse_im + $node_im * $inverse_re}]
    return [expr {$yi / hypot($den_re, $den_im)}]
}

# -3 dB frequency of closed_magnitude, by bisection on a log scale from 100 Hz to 10 MHz
proc closed_bandwidth {a0 p1 p2 rin rf cf cs} {
    set level [expr {[closed_magnitude 0.0 $a0 $p1 $p2 $rin $rf $cf $cs] / sqrt(2.0)}]
    set low 100.0
    set high 1.0e7
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        if {[closed_magnitude $mid $a0 $p1 $p2 $rin $rf $cf $cs] >= $level} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [expr {sqrt($low * $high)}]
}

# gain, bandwidth and white noise with near-ideal stages

set result [run_model ideal model_ideal.svh $testbench]
expect gain_known $result model_gain_db [db $ideal] 0.01
expect bandwidth_known $result model_bandwidth_khz [expr {1e-3 / (2.0 * $pi * $rf * $cf)}] [expr {0.01e-3 / (2.0 * $pi * $rf * $cf)}]
expect noise_white $result model_noise_uvrms [band_rms 20e-9 0.0] [expr {0.05 * [band_rms 20e-9 0.0]}]
expect idd_active $result model_idd_ua 102.0 0.001
expect idd_powered_down $result model_idd_pd_na 0.33 0.0001

# a single closed-loop pole at rf cf: from the resting output after T_BIAS of 10 us, the output
# starts from zero and enters the 0.1% band ln(1000) time constants later
expect wakeup_known $result model_wakeup_us [expr {10.0 + 1e6 * $rf * $cf * log(1000.0)}] 0.1

set result [run_model finite model_finite.svh $testbench]
expect gain_finite $result model_gain_db [db [expr {$ideal / (1.0 + (1.0 + $ideal) / 1000.0)}]] 0.01

# finite gain-bandwidth and summing-node capacitance, against the channel's own transfer function
set result [run_model summing model_summing.svh $testbench]
set summing_bandwidth [closed_bandwidth 1.0e5 10.0 1.0e9 $rin $rf $cf 100.0e-12]
expect bandwidth_summing $result model_bandwidth_khz [expr {1e-3 * $summing_bandwidth}] [expr {0.01e-3 * $summing_bandwidth}]
expect gain_summing $result model_gain_db [db [expr {$ideal / (1.0 + (1.0 + $ideal) / 1.0e5)}]] 0.01

set result [run_model flicker model_flicker.svh $testbench]
expect noise_flicker $result model_noise_uvrms [band_rms 20e-9 100.0] [expr {0.12 * [band_rms 20e-9 100.0]}]

# polarity and long steps

set result [run_model checks_ideal model_ideal.svh $checks]
set level [expr {$ideal * 5e-3 / (1.0 + (1.0 + $ideal) / 1e9)}]
expect polarity_plus $result check_plus_v $level 1e-5
expect polarity_minus $result check_minus_v [expr {-$level}] 1e-5
foreach step {1us 50us 5ms} {
    expect long_step_$step $result check_step_gain_db_$step [db $ideal] 0.001
}
expect long_step_settled $result check_step_spread_v 0.0 1e-9

set result [run_model checks_tt model_tt.svh $checks]
set tt_ideal [expr {5.25e6 / 52.5e3}]
set tt_gain [db [expr {$tt_ideal / (1.0 + (1.0 + $tt_ideal) / (630.0 * 45.0))}]]
foreach step {1us 50us 5ms} {
    expect long_step_tt_$step $result check_step_gain_db_$step $tt_gain 0.001
}
expect long_step_tt_settled $result check_step_spread_v 0.0 1e-9

# cmrr of a known resistor mismatch and of stage-1 conversion

set k_p [expr {$rf / ($rf + $rin + $rsrc)}]
set k_n [expr {4.8096e6 / (4.8096e6 + $rin + $rsrc)}]
set result [run_model cmrr_mismatch model_mismatch.svh $checks]
expect cmrr_mismatch $result check_cmrr_db [db [expr {($k_p + $k_n) / (2.0 * abs($k_p - $k_n))}]] 0.1

set result [run_model cmrr_acd1 model_acd1.svh $checks]
expect cmrr_acd1 $result check_cmrr_db [db [expr {1.0 / 3.0e-4}]] 0.1

# the sample testbench on a known resistor mismatch and offset: the offset reaches the output
# as VOS1/(1 - k), and the bench divides it by 100 as the cmrr deck does

set sample_bench [file join $root model dunlin_bridge_sample_tb.sv]
set result [run_model sample model_sample.svh $sample_bench]
expect sample_cmrr $result model_cmrr_db [db [expr {($k_p + $k_n) / (2.0 * abs($k_p - $k_n))}]] 0.1
expect sample_offset $result model_offset_mv [expr {1e3 * -100e-6 / (1.0 - ($k_p + $k_n) / 2.0) / 100.0}] 1e-5

# static nonlinearity: the loop settles where k x = D y + e(y), solved here by newton for the
# levels at +5 mV and -5 mV and for a 10 mV sine at 100 Hz. The model makes it at the output,
# so with the dominant pole at 100 Hz each harmonic h rises by |1 + j h 100 Hz / 100 Hz|.

proc settled {x k d terms} {
    lassign $terms e2 e3 e4 e5
    set y [expr {$k * $x / $d}]
    for {set n 0} {$n < 50} {incr n} {
        set e [expr {$y * $y * ($e2 + $y * ($e3 + $y * ($e4 + $y * $e5)))}]
        set slope [expr {$y * (2 * $e2 + $y * (3 * $e3 + $y * (4 * $e4 + 5 * $y * $e5)))}]
        set y [expr {$y - ($d * $y + $e - $k * $x) / ($d + $slope)}]
    }
    return $y
}

proc settled_thd {amplitude k d terms {pole_hz 1e30}} {
    set pi [expr {acos(-1.0)}]
    set samples 256
    set power 0.0
    for {set h 1} {$h <= 9} {incr h} {
        set re 0.0
        set im 0.0
        for {set n 0} {$n < $samples} {incr n} {
            set y [settled [expr {$amplitude * sin(2 * $pi * $n / $samples)}] $k $d $terms]
            set re [expr {$re + $y * cos(2 * $pi * $h * $n / $samples)}]
            set im [expr {$im + $y * sin(2 * $pi * $h * $n / $samples)}]
        }
        if {$h == 1} {
            set fundamental [expr {hypot($re, $im)}]
        } else {
            set rise [expr {1.0 + ($h * 100.0 / $pole_hz) ** 2}]
            set power [expr {$power + ($re * $re + $im * $im) * $rise}]
        }
    }
    return [db [expr {sqrt($power) / $fundamental}]]
}

set d [expr {1.0 - $k_p + 1.0 / 3.0e4}]
set terms {3e-6 2e-6 0.0 1e-6}
set result [run_model nonlinear_levels model_nonlinear.svh $checks]
expect nonlinear_plus $result check_plus_v [settled 5e-3 $k_p $d $terms] 1e-6
expect nonlinear_minus $result check_minus_v [settled -5e-3 $k_p $d $terms] 1e-6
set result [run_model nonlinear_thd model_nonlinear.svh $testbench]
expect nonlinear_thd $result model_thd_db [settled_thd 10e-3 $k_p $d $terms] 0.1
set result [run_model nonlinear_pole model_nonlinear_pole.svh $testbench]
expect nonlinear_thd_pole $result model_thd_db [settled_thd 10e-3 $k_p $d {0.0 2e-6 0.0 0.0} 100.0] 0.3
# the nonlinearity moves the fast corner's small-signal figures by little, so a solver that
# leaves the loop's root shows as a gap here
set linear [lindex [run_model fast_linear model_fast_linear.svh $testbench] 1]
set result [run_model fast_nonlinear model_fast_nonlinear.svh $testbench]
foreach name {model_bandwidth_khz model_wakeup_us} {
    set reference [figure $linear $name]
    if {$reference eq ""} {
        report nonlinear_steady_$name 0 "no $name without the nonlinearity"
    } else {
        expect nonlinear_steady_$name $result $name $reference [expr {0.01 * $reference}]
    }
}
set result [run_model linear_thd model_ideal.svh $testbench]
expect linear_thd $result model_thd_db -300.0 30.0

# wake-up moves with the bias start

set short [figure [lindex [run_model wake_short model_wake_short.svh $testbench] 1] model_wakeup_us]
set long [figure [lindex [run_model wake_long model_wake_long.svh $testbench] 1] model_wakeup_us]
if {$short eq "" || $long eq ""} {
    report wakeup_bias_start 0 "no wake-up figure: short {$short}, long {$long}"
} else {
    report wakeup_bias_start [expr {abs($long - $short - 20.0) <= 0.1 && $short > 5.0}] \
        "5 us gives $short us, 25 us gives $long us, expected 20 us apart"
}

# chopped mode with 50 uV of first-stage offset and a 1 mV input: the offset reaches the
# output through the noise gain 1 + rf/(rin + rsrc), with its sign, and flips in phase B

set noise_gain [expr {1.0 + $ideal}]
set result [run_model chop model_chop.svh [file join $cases model_chop_tb.sv]]
expect chop_square_wave $result chop_step_v [expr {2.0 * $noise_gain * 50e-6}] 0.01e-3
expect chop_pair_cancels $result chop_pair_error_uv 0.0 0.001
expect chop_plain_offset $result plain_offset_v [expr {$noise_gain * 50e-6}] 0.001e-3
expect chop_dead_state_holds $result hold_spread_v 0.0 1e-12
expect chop_after_dead_state $result hold_after_v [expr {-$ideal * 1e-3 + $noise_gain * 50e-6}] 0.001e-3
expect chop_phase_a_while_ena_low $result forced_a_errors 0 0
expect chop_phase_b_after_ena $result pd_phase_b_v [expr {$ideal * 1e-3 - $noise_gain * 50e-6}] 0.001e-3

set fault_bench [file join $cases model_chop_fault_tb.sv]
expect chop_fault_bench_runs [run_model chop_fault model_chop.svh $fault_bench] fault_outp_v [expr {1.65 + 0.5 * $noise_gain * 50e-6}] 1e-5

# refusals: each must end non-zero with no figure

expect_refusal chop_phases_overlap [run_model chop_overlap model_chop.svh $fault_bench +overlap]
expect_refusal chop_phase_unknown [run_model chop_unknown model_chop.svh $fault_bench +unknown]

expect_refusal missing_define [run_model missing model_missing.svh $testbench]
expect_refusal garbled_value [run_model garbled model_garbled.svh $testbench]
expect_refusal negative_value [run_model negative model_negative.svh $testbench]
expect_refusal negative_csum [run_model negative_csum model_negative_csum.svh $testbench]
expect_refusal old_parameter_names [run_model old_names model_old_names.svh $testbench]
expect_refusal folded_output [run_model folded model_folded.svh $testbench]
expect_refusal sample_unbounded_cmrr [run_model sample_ideal model_ideal.svh $sample_bench]
expect_refusal default_parameter [run_model default model_tt.svh [file join $cases model_default_tb.sv]]

finish
