fails {line 2: expected 'name value'}   scripts/model.tcl garbled_value.params
fails {line 1: expected 'name value'}   scripts/model.tcl extra_field.params
fails {unknown parameter 'a_one'}       scripts/model.tcl unknown_name.params
fails {holds no parameter}              scripts/model.tcl comments_only.params
