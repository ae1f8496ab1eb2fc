# Model bench: block figures at the corner, the real-number model built from them, and the transistor reference

source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] model_common.tcl]

# k from Cs to the amplifier input, alpha from the amplifier output to the ADC input, and the
# amplifier's gain in the circuit, each as the slope over the hold steps of one run
proc hold_step_fits {path} {
    set steps [model::read_columns $path 6]
    if {[llength $steps] < 4} {
        error "$path: too few hold steps"
    }
    set cs {}
    set g {}
    set ap_step {}
    set adc_step {}
    foreach row $steps {
        lassign $row cs_value g_value ap_hold ap_track adc_hold adc_track
        lappend cs $cs_value
        lappend g $g_value
        lappend ap_step [expr {$ap_hold - $ap_track}]
        lappend adc_step [expr {$adc_hold - $adc_track}]
    }
    return [list [model::line_fit $cs $g] [model::line_fit $ap_step $adc_step] [model::line_fit $g $ap_step]]
}

proc main {} {
    set root [pwd]
    set folder [model::require_env SIGNOFF_DIR]
    set header [model::require_env SIGNOFF_HEADER]
    set netlist [model::require_env SIGNOFF_NETLIST]

    # block figures
    set track [model::simulate $folder track benches/track.sp $header $netlist]
    set amp [model::simulate $folder amp benches/amp.sp $header $netlist]
    set dac [model::simulate $folder dac benches/dac.sp $header $netlist]
    set track_dc [expr {10 ** ([model::figure $track track_lf_db] / 20.0)}]
    set track_in [expr {10 ** ([model::figure $track track_in_db] / 20.0)}]
    set track_pole [expr {$model::f_in / sqrt(($track_dc / $track_in) ** 2 - 1.0)}]
    lassign [model::cubic_fit [file join $folder amp amp_sweep.txt] 0.12] a1 a3
    set trim_step [expr {1e-3 * [model::figure $dac trim_step_mv]}]
    model::simulate $folder steps benches/model_steps.sp $header $netlist

    # k and alpha from DC hold steps of their own
    lassign [hold_step_fits [file join $folder steps step.txt]] k_share alpha a1_in_circuit

    # transistor reference, and its own hold steps as a check beside them
    set reference [model::simulate $folder reference benches/model_reference.sp $header $netlist]
    lassign [hold_step_fits [file join $folder reference step.txt]] reference_k_share reference_alpha

    set held_fit [sinefit::fit [sinefit::read_samples [file join $folder reference held.txt]] $model::f_if]
    set pins_fit [sinefit::fit [sinefit::read_samples [file join $folder reference pins.txt]] $model::f_if]
    set pins_amplitude [dict get $pins_fit amplitude]
    set reference_gain_db [sinefit::gain_db $held_fit $pins_fit]

    # the model at the reference's stimulus and samples, then at -10 dBm for HD3
    set parameters [dict create TRACK_DC $track_dc TRACK_POLE $track_pole K_SHARE $k_share A1 $a1 A3 $a3 \
        ALPHA $alpha TRIM_STEP $trim_step]
    set binary [model::build [file join $folder model] $parameters]
    set model_gain [model::run_gain $binary [file join $folder model] $pins_amplitude 4 20]
    set model_gain_db [dict get $model_gain gain_db]
    # -10 dBm and the reference's -30 dBm are both available from the 100 ohm source, so the pins
    # carry ten times the amplitude that the reference measured there
    set hd3_dbc [model::run_hd3 $binary [file join $folder model] [expr {10.0 * $pins_amplitude}]]

    set figures [dict create \
        gain_error_db [expr {abs($model_gain_db - $reference_gain_db)}] \
        hd3_dbc $hd3_dbc \
        model_gain_db $model_gain_db \
        reference_gain_db $reference_gain_db \
        reference_sndr_db [dict get $held_fit sndr_db] \
        reference_pins_mv [expr {1e3 * $pins_amplitude}] \
        track_in_db [model::figure $track track_in_db] \
        track_pole_ghz [expr {$track_pole / 1e9}] \
        k_share $k_share \
        a1 $a1 \
        a1_in_circuit $a1_in_circuit \
        a3 $a3 \
        alpha $alpha \
        reference_k_share $reference_k_share \
        reference_alpha $reference_alpha \
        trim_step_mv [expr {1e3 * $trim_step}]]
    dict for {name value} $figures {
        if {![model::finite $value]} {
            error "$name = $value is not a finite number"
        }
    }
    return $figures
}

if {[catch main figures]} {
    puts stderr "model_bench: $figures"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
