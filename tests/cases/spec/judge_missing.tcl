# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict unset d cells sa judge}
key cells.sa.judge
expect {missing}
