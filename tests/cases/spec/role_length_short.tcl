# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d cells nor sizes lx {value 0.1 unit um}}
key cells.nor.sizes.lx
expect {length 0.1 um under the 0.15 um minimum}
