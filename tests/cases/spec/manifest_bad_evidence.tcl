# A bad spec: the real spec/rastab.tcl with one edit (the script 'edit', on
# the dict d). The loader must stop with one line naming 'key' and the message.
edit {dict set d manifest cell.nor evidence {{guess resolve_nor}}}
key manifest.cell.nor.evidence
expect {evidence kind 'guess'}
