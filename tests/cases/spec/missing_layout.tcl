# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d cells nand layout cells/nand_latch/none.tcl}
key cells.nand.layout
expect {not found}
