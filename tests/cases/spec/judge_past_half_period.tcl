# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d cells nor judge value 5.5e-9}
key cells.nor.judge
expect {not inside the evaluation half period}
