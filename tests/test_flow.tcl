# Tests of the report readers in scripts/flow.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]

# Reports

# An OpenSTA log as the flow writes it for one corner
proc sta_log {setup hold} {
    join [list "OpenROAD 26Q2 " \
        "Features included (+) or not (-): +GPU +GUI +Python" \
        "\[INFO ORD-0030\] Using 2 thread(s)." \
        "worst slack max $setup" \
        "worst slack min $hold" ""] \n
}

# A detailed route DRC report with the given number of violations
proc drc_report {count} {
    set text ""
    for {set k 0} {$k < $count} {incr k} {
        append text "violation type: Short\n\tsrcs: net:_00${k}_ net:_01${k}_\n"
        append text "\tbbox = ( 10.5, 2$k.3 ) - ( 10.7, 2$k.5 ) on Layer Metal2\n"
    }
    return $text
}

# Router metrics with earlier iterations that found more, as a real route leaves them
proc route_json {errors} {
    join [list "\{" \
        "\t\"detailedroute__route__drc_errors__iter:0\": 21," \
        "\t\"detailedroute__route__drc_errors__iter:1\": 8," \
        "\t\"detailedroute__route__drc_errors\": $errors," \
        "\t\"detailedroute__route__wirelength\": 3862" \
        "\}" ""] \n
}

# Slack

test slack-1.1 {setup and hold from a slow corner log} -body {
    flow::slack [sta_log 2.8748 0.1279]
} -result {2.8748 0.1279}

test slack-1.2 {setup and hold are not swapped} -body {
    flow::slack [sta_log 0.1279 2.8748]
} -result {0.1279 2.8748}

test slack-1.3 {negative slack keeps its sign} -body {
    flow::slack [sta_log -0.3125 -0.0042]
} -result {-0.3125 -0.0042}

test slack-1.4 {lines in the other order} -body {
    flow::slack "worst slack min 0.1318\nworst slack max 3.4100\n"
} -result {3.4100 0.1318}

test slack-2.1 {INF setup slack} -body {
    flow::slack [sta_log INF 0.1279]
} -returnCodes error -result {worst slack max reads "INF"}

test slack-2.2 {INF hold slack} -body {
    flow::slack [sta_log 2.8748 INF]
} -returnCodes error -result {worst slack min reads "INF"}

test slack-2.3 {missing hold line} -body {
    flow::slack "worst slack max 2.8748\n"
} -returnCodes error -result {no worst slack min}

test slack-2.4 {missing setup line} -body {
    flow::slack "worst slack min 0.1279\n"
} -returnCodes error -result {no worst slack max}

test slack-2.5 {empty log} -body {
    flow::slack ""
} -returnCodes error -result {no worst slack max}

test slack-2.6 {garbled number} -body {
    flow::slack [sta_log 2.87x8 0.1279]
} -returnCodes error -result {worst slack max reads "2.87x8"}

# Worst over the corners

test worst-1.1 {smaller first} -body {
    flow::worst {2.9 3.4}
} -result 2.9

test worst-1.2 {smaller last} -body {
    flow::worst {3.4 2.9}
} -result 2.9

test worst-1.3 {a negative slack wins} -body {
    list [flow::worst {0.1279 -0.0042}] [flow::worst {-0.0042 0.1279}]
} -result {-0.0042 -0.0042}

test worst-2.1 {no corners} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*arguments to math function "min"}

test worst-2.2 {a value that is not a number} -body {
    flow::worst {2.9 abc}
} -returnCodes error -match glob -result {expected floating-point number*}

# Routing violations

test violations-1.1 {clean route} -body {
    flow::violations [drc_report 0] [route_json 0]
} -result 0

test violations-1.2 {report lines count when the metric reads 0} -body {
    flow::violations [drc_report 3] [route_json 0]
} -result 3

test violations-1.3 {metric counts when the report is empty} -body {
    flow::violations [drc_report 0] [route_json 5]
} -result 5

test violations-1.4 {larger of the two, either way round} -body {
    list [flow::violations [drc_report 2] [route_json 4]] [flow::violations [drc_report 4] [route_json 2]]
} -result {4 4}

test violations-2.1 {metric missing, only the iterations left} -body {
    flow::violations [drc_report 0] "\{\n\t\"detailedroute__route__drc_errors__iter:0\": 21\n\}\n"
} -returnCodes error -result {no detailedroute__route__drc_errors}

test violations-2.2 {metric that is not a count} -body {
    flow::violations [drc_report 0] "\{\"detailedroute__route__drc_errors\": \"N/A\"\}"
} -returnCodes error -result {no detailedroute__route__drc_errors}

test violations-2.3 {empty metrics file} -body {
    flow::violations [drc_report 3] ""
} -returnCodes error -result {no detailedroute__route__drc_errors}

cleanupTests
