# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d models kit nokit}
key models.kit
expect {process 'nokit' is not one}
