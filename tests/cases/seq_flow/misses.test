# A negative slack and a violation count come through as they are
run flow benches/seq_flow.tcl -slack hold_missed.log -route route_violations.json -final final.json
equal {$flow(hold_slack_ns)}    -0.045
equal {$flow(setup_slack_ns)}   185.7
equal {$flow(route_violations)} 3
