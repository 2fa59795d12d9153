# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict unset d limits cell_area unit}
key limits.cell_area.unit
expect {missing key}
