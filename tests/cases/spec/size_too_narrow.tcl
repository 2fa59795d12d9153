# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d cells nor sizes wn value 0.2}
key cells.nor.sizes.wn
expect {under the 0.36 um minimum}
