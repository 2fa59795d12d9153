# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d cells sa ci_corners {{ff 27}}}
key cells.sa.ci_corners
expect {is not one of corners.ci}
