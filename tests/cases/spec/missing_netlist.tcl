# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d cells nor file cells/nor_latch/none.spice}
key cells.nor.file
expect {not found}
