# Model records outside CI, at the model's default (typical corner) figures
# usage: tclsh scripts/model_records.tcl OUT_FOLDER

package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] model_common.tcl]

# Pins amplitude for a power available from the 100 ohm source. The pins carry a little less than
# half the open-circuit swing, because of the input reflection and the pad, so we scale the amplitude
# that the model bench's transistor reference measured at -30 dBm at tt (13.60 mV in the sign-off run
# of awasub.toml on commit 9475985). The model bench takes its HD3 at ten times that amplitude, so both
# use one definition of -10 dBm.
variable pins_at_minus_30_dbm 13.60e-3

proc pins_amplitude {dbm} {
    expr {$::pins_at_minus_30_dbm * 10 ** (($dbm + 30.0) / 20.0)}
}

proc record {out name header rows} {
    set text "# $header\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    model::write_file [file join $out $name.txt] $text
    puts "$name:"
    puts -nonewline $text
}

proc main {out} {
    file mkdir $out

    # conversion gain across the band of the input reflection row; steps of 4 MHz from 1561 MHz
    # keep every fold clear of DC and of the Nyquist frequency
    set rows {}
    for {set step 0} {$step <= 12} {incr step} {
        set f_input [expr {1561e6 + 4e6 * $step}]
        set binary [model::build [file join $out band_$step] [dict create F_IN $f_input]]
        set fold [model::alias $f_input $model::f_clk]
        set result [model::run_gain $binary [file join $out band_$step] [pins_amplitude -30] 4 200 $fold]
        lappend rows [list $f_input [format %.4f [dict get $result gain_db]]]
    }
    record $out gain_frequency "f_in_hz gain_db (model, -30 dBm, 20 MHz clock)" $rows

    # gain and HD3 against input level, up to -10 dBm, where the cubic term was fitted
    set binary [model::build [file join $out level] {}]
    set rows {}
    foreach dbm {-40 -35 -30 -25 -20 -15 -12 -10} {
        set amplitude [pins_amplitude $dbm]
        set result [model::run_gain $binary [file join $out level] $amplitude 4 256]
        set hd3 [model::run_hd3 $binary [file join $out level] $amplitude]
        lappend rows [list $dbm [format %.4f [dict get $result gain_db]] [format %.2f $hd3]]
    }
    record $out gain_level "input_dbm gain_db hd3_dbc (model, 20 MHz clock)" $rows

    # SNR against the clock's rms jitter, one seed
    set rows {}
    foreach jitter {0.25e-12 0.5e-12 1e-12 2e-12 5e-12 10e-12} {
        set folder [file join $out jitter_[expr {round($jitter * 1e15)}]fs]
        set binary [model::build $folder [dict create JITTER_RMS $jitter SEED 7]]
        set result [model::run_gain $binary $folder [pins_amplitude -30] 4 1024]
        set bound [expr {-20.0 * log10(2.0 * acos(-1) * $model::f_in * $jitter)}]
        lappend rows [list [expr {$jitter * 1e12}] [format %.2f [dict get $result sndr_db]] [format %.2f $bound]]
    }
    record $out snr_jitter "jitter_ps snr_db bound_db (model, -30 dBm, seed 7; bound is -20 log(2 pi f_in sigma))" $rows

    # 40 MHz mode
    set binary [model::build [file join $out clock40] [dict create FCLK 40e6]]
    set fold [model::alias $model::f_in 40e6]
    set result [model::run_gain $binary [file join $out clock40] [pins_amplitude -30] 4 64 $fold]
    record $out clock40 "fclk_hz f_if_hz gain_db (model, -30 dBm)" \
        [list [list 40e6 $fold [format %.4f [dict get $result gain_db]]]]
}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/model_records.tcl OUT_FOLDER"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "model_records: $message"
    exit 1
}
