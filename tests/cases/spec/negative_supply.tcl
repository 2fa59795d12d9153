# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d supply vdd value -1.8}
key supply.vdd
expect positive
