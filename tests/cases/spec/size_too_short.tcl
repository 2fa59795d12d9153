# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d cells sa sizes lin value 0.1}
key cells.sa.sizes.lin
expect {under the 0.15 um minimum}
