fails {line 3: 'x' is not a bit} scripts/sndr.tcl garbled_letter.bits
fails {line 4: '2' is not a bit} scripts/sndr.tcl garbled_digit.bits
fails {line 3: '#' is not a bit} scripts/sndr.tcl garbled_comment.bits
