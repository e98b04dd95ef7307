# The codes that the search measures, from code 0 and the largest weight down
run probe tests/cases/trim_search/search_probe.tcl
equal {$probe(measurements)} 6
equal {$probe(code_1)}       0
equal {$probe(code_2)}       -16
equal {$probe(code_3)}       -8
equal {$probe(code_4)}       -12
equal {$probe(code_5)}       -14
equal {$probe(code_6)}       -15
equal {$probe(chosen)}       -14
