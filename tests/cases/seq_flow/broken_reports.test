fails {cannot read}                 benches/seq_flow.tcl -slack absent.log -route route_clean.json -final final.json
fails {printed no fast_hold}        benches/seq_flow.tcl -slack no_fast_hold.log -route route_clean.json -final final.json
fails {came out as 'nan'}           benches/seq_flow.tcl -slack garbled_slack.log -route route_clean.json -final final.json
fails {no path was timed}           benches/seq_flow.tcl -slack untimed.log -route route_clean.json -final final.json
fails {has no detailedroute}        benches/seq_flow.tcl -slack slow_worse.log -route route_no_count.json -final final.json
fails {cannot parse}                benches/seq_flow.tcl -slack slow_worse.log -route route_truncated.json -final final.json
fails {cannot read}                 benches/seq_flow.tcl -slack slow_worse.log -route absent.json -final final.json
fails {option -final is required}   benches/seq_flow.tcl -slack slow_worse.log -route route_clean.json
fails {unknown option -corner}      benches/seq_flow.tcl -slack slow_worse.log -route route_clean.json -final final.json -corner slow
