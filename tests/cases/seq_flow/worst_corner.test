# The worst slack is taken from whichever corner holds it, in both orders
run flow benches/seq_flow.tcl -slack slow_worse.log -route route_clean.json -final final.json
equal {$flow(setup_slack_ns)}   10.5
equal {$flow(hold_slack_ns)}    0.3
equal {$flow(route_violations)} 0
equal {$flow(cells)}            99

run swapped benches/seq_flow.tcl -slack fast_worse.log -route route_clean.json -final final.json
equal {$swapped(setup_slack_ns)}      10.5
equal {$swapped(hold_slack_ns)}       0.3
equal {$swapped(slow_setup_slack_ns)} 20.25
equal {$swapped(fast_hold_slack_ns)}  0.3
