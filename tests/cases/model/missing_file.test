fails {cannot read parameter file}      scripts/model.tcl no_such_file.params
fails {expected one parameter file}     scripts/model.tcl
