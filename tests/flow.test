# Readers of the OpenROAD flow's reports

source [file join $root flow reports.tcl]

test flow-worst-slacks {
    set log "OpenROAD 26Q2\nworst slack max 4.9860\nworst slack min 0.1202\n"
    set slacks [flow::worst_slacks $log]
    expect_equal [dict get $slacks max] 4.9860 "setup slack"
    expect_equal [dict get $slacks min] 0.1202 "hold slack"
    expect_equal [dict get [flow::worst_slacks "worst slack min -0.05\nworst slack max -1.2\n"] min] -0.05
}

test flow-worst-slacks-bad {
    expect_error {flow::worst_slacks "worst slack max 4.99\n"} "*no worst min slack*"
    expect_error {flow::worst_slacks ""} "*no worst max slack*"
    expect_error {flow::worst_slacks "worst slack max INF\nworst slack min 0.1\n"} "*not a number*"
    expect_error {flow::worst_slacks "worst slack max 1\nworst slack max 2\nworst slack min 0\n"} "*twice*"
}

test flow-route-metrics {
    set json {{"detailedroute__route__drc_errors__iter:0": 6, "detailedroute__route__drc_errors": 2,
               "detailedroute__antenna__violating__nets": 1}}
    expect_equal [flow::route_metric $json detailedroute__route__drc_errors] 2
    expect_equal [flow::route_metric $json detailedroute__antenna__violating__nets] 1
    expect_error {flow::route_metric {{"detailedroute__route__drc_errors": 0}} detailedroute__antenna__violating__nets} "*no detailedroute__antenna__violating__nets*"
}

test flow-route-metrics-bad {
    expect_error {flow::route_metric {{"other": 3}} detailedroute__route__drc_errors} "*no detailedroute__route__drc_errors*"
    expect_error {flow::route_metric {{"detailedroute__route__drc_errors": 2} trailing} detailedroute__route__drc_errors} "*not one JSON object*"
    expect_error {flow::route_metric {{"detailedroute__route__drc_errors": "ERR"}} detailedroute__route__drc_errors} "*not a count*"
    expect_error {flow::route_metric {{"detailedroute__route__drc_errors": -1}} detailedroute__route__drc_errors} "*not a count*"
    expect_error {flow::route_metric {[1, 2]} detailedroute__route__drc_errors} "*not one JSON object*"
    expect_error {flow::route_metric "" detailedroute__route__drc_errors} "*not one JSON object*"
    expect_error {flow::route_metric {{"a": 1} {"b": 2}} detailedroute__route__drc_errors} "*not one JSON object*"
}

test flow-drc-report {
    expect_equal [flow::drc_violations ""] 0 "empty report"
    set report [string cat \
        "violation type: Short\n" \
        "\tsrcs: net:_12_ net:_13_ \n" \
        "\tbbox = ( 10.2, 20.4 ) - ( 10.34, 20.6 ) on Layer met1\n" \
        "violation type: Metal Spacing\n" \
        "\tsrcs: net:clk inst:_45_ \n" \
        "\tcomment: 0.14 needed\n" \
        "\tbbox = ( 3.1, 4.0 ) - ( 3.2, 4.5 ) on Layer met2\n"]
    expect_equal [flow::drc_violations $report] 2
}

test flow-drc-report-bad {
    expect_error {flow::drc_violations "Short at 10.2 20.4\n"} "*line 1 *not a violation type*"
    expect_error {flow::drc_violations "violation type: Short\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"} "*line 2 *not a sources line*"
    expect_error {flow::drc_violations "violation type: Short\n\tsrcs: net:a\n"} "*ends inside a violation*"
    expect_error {flow::drc_violations "violation type: Short\n\tsrcs: net:a\n\tbbox garbled\n"} "*line 3 *not a box line*"
}

test flow-setup-warnings {
    expect_equal [flow::setup_warnings "read\ncheck_setup begin\ncheck_setup end\nworst slack max 1\n"] {}
    set log "check_setup begin\nWarning: There is 1 input port missing set_input_delay.\n  test_en\n\ncheck_setup end\n"
    expect_equal [flow::setup_warnings $log] {{Warning: There is 1 input port missing set_input_delay.} test_en}
}

test flow-setup-warnings-bad {
    expect_error {flow::setup_warnings "worst slack max 1\n"} "*no check_setup report*"
    expect_error {flow::setup_warnings "check_setup begin\nWarning: cut short"} "*no check_setup report*"
    expect_error {flow::setup_warnings "check_setup end\ncheck_setup begin\n"} "*no check_setup report*"
}
