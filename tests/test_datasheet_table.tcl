# Tests of scripts/datasheet_table.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $scratch

# The script defines plain global procs such as main and worst, so we load it
# into its own interpreter to keep it apart from the other test files.
set table [interp create]
$table eval [list source [file join $root scripts datasheet_table.tcl]]

proc table {args} {
    $::table eval $args
}

# Inputs

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc values_csv {lines} {
    write_scratch values[incr ::files].csv \
        [join [linsert $lines 0 row,where,value,unit,netlist] \n]\n
}

proc one_row {fields} {
    write_scratch limits[incr ::files].toml "\[\[spec\]\]\nname = \"figure\"\nfigure = \"amp.figure\"\nabout = \"Figure\"\n$fields\n"
}

# Limit, tt, ss_cold and ff_hot cells of the one row in the table
proc cells {fields lines} {
    set text [table main [list [values_csv $lines] test [one_row $fields]]]
    set found {}
    foreach line [lrange [split $text \n] end-5 end-2] {
        lappend found [string range $line 7 end]
    }
    return $found
}

# Worst over samples

test worst-1.1 {max row takes the largest sample} -body {
    cells "max = 2\nunit = \"mV\"" {
        "figure,tt sample 1,1.3,mV,x" "figure,tt sample 2,0.2,mV,x" "figure,ss_cold,0.9,mV,x"
    }
} -result {{at most 2 mV} {1.3 (worst sample)} 0.9 {not run}}

test worst-1.2 {max row, samples in the other order} -body {
    cells "max = 2\nunit = \"mV\"" {
        "figure,tt sample 2,0.2,mV,x" "figure,tt sample 1,1.3,mV,x" "figure,ss_cold,0.9,mV,x"
    }
} -result {{at most 2 mV} {1.3 (worst sample)} 0.9 {not run}}

test worst-1.3 {min row takes the smallest sample} -body {
    cells "min = 8\nunit = \"dB\"" {
        "figure,ss_cold sample 1,10.4,dB,x" "figure,ss_cold sample 2,12.0,dB,x"
    }
} -result {{at least 8 dB} {not run} {10.4 (worst sample)} {not run}}

test worst-1.4 {min row, samples in the other order} -body {
    cells "min = 8\nunit = \"dB\"" {
        "figure,ss_cold sample 2,12.0,dB,x" "figure,ss_cold sample 1,10.4,dB,x"
    }
} -result {{at least 8 dB} {not run} {10.4 (worst sample)} {not run}}

test worst-1.5 {both limits take the sample farthest from the middle} -body {
    cells "min = 0.3\nmax = 0.7\nunit = \"V\"" {
        "figure,tt sample 1,0.55,V,x" "figure,tt sample 2,0.62,V,x"
        "figure,ff_hot sample 1,0.45,V,x" "figure,ff_hot sample 2,0.52,V,x"
    }
} -result {{0.3 to 0.7 V} {0.62 (worst sample)} {not run} {0.45 (worst sample)}}

test worst-1.6 {both limits, samples in the other order} -body {
    cells "min = 0.3\nmax = 0.7\nunit = \"V\"" {
        "figure,tt sample 2,0.62,V,x" "figure,tt sample 1,0.55,V,x"
        "figure,ff_hot sample 2,0.52,V,x" "figure,ff_hot sample 1,0.45,V,x"
    }
} -result {{0.3 to 0.7 V} {0.62 (worst sample)} {not run} {0.45 (worst sample)}}

test worst-1.7 {row without a limit is printed and takes the largest} -body {
    cells "unit = \"dBc\"" {
        "figure,tt temp=85,-3,dBc,x" "figure,tt temp=27,-1,dBc,x" "figure,ff_hot,-2,dBc,x"
    }
} -result {{printed, dBc} {-1 (worst sample)} {not run} -2}

test worst-1.8 {corners list leaves the other corners n/a} -body {
    cells "max = 2\nunit = \"mV\"\ncorners = \[\"tt\"\]" {
        "figure,tt,1.1,mV,x" "figure,ss_cold,1.5,mV,x" "figure,ff_hot,1.7,mV,x"
    }
} -result {{at most 2 mV} 1.1 n/a n/a}

test worst-1.9 {row absent from the csv is not run} -body {
    cells "max = 2\nunit = \"mV\"" {"other,tt,1.1,mV,x"}
} -result {{at most 2 mV} {not run} {not run} {not run}}

# Limits

test limit-1.1 {min only} -body {
    table limit_text {unit GHz min 2.0}
} -result {at least 2.0 GHz}

test limit-1.2 {max only} -body {
    table limit_text {unit mV max 3}
} -result {at most 3 mV}

test limit-1.3 {min and max} -body {
    table limit_text {unit V min 0.3 max 0.7}
} -result {0.3 to 0.7 V}

test rows-1.1 {spec tables with stretch, corners and a table between them} -body {
    table read_rows [write_scratch rows.toml [join {
        {kind = "analog"}
        {[[spec]]}
        {name = "gain"}
        {figure = "amp.gain_db"}
        {min = 12}
        {unit = "dB"}
        {about = "Gain in hold"}
        {stretch = true}
        {corners = ["tt", "ss_cold"]}
        {}
        {[models]}
        {max = 5}
        {unit = "V"}
        {}
        {[[spec]]}
        {name = "noise"}
        {figure = "noise.rms_uv"}
        {unit = "uV"}
        {about = "Output noise"}
    } \n]]
} -result {{stretch 1 name gain figure amp.gain_db min 12 unit dB about {Gain in hold} corners {tt ss_cold}} {stretch 0 name noise figure noise.rms_uv unit uV about {Output noise}}}

# Bad inputs

test input-2.1 {wrong csv header} -body {
    table read_values [write_scratch header.csv "row,corner,value,unit\nfigure,tt,1.0,mV\n"]
} -returnCodes error -match glob -result {*header.csv: not a values.csv of signoff}

test input-2.2 {value that is not a number} -body {
    table read_values [values_csv {"figure,tt,1.0,mV,x" "figure,ss_cold,abc,mV,x"}]
} -returnCodes error -match glob -result {*: "abc" of row figure is not a number}

test input-2.3 {nan from ngspice is refused} -body {
    table read_values [values_csv {"figure,tt,1.3,mV,x" "figure,tt,nan,mV,x"}]
} -returnCodes error -match glob -result {*: "nan" of row figure is not a number}

test input-2.4 {missing values file} -body {
    table main [list [file join $scratch absent.csv] test [one_row "max = 2\nunit = \"mV\""]]
} -returnCodes error -match glob -result {*absent.csv: file not found}

test input-2.5 {missing limits file} -body {
    table main [list [values_csv {}] test [file join $scratch absent.toml]]
} -returnCodes error -match glob -result {*absent.toml: file not found}

interp delete $table
file delete -force $scratch
cleanupTests
