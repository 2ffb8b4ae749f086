# A KLayout rule deck with broken rule lines, read by tests/test_kit_template.py.
# nwell.1: the check says 0.84, its message 0.48.
nwell.width(0.84, euclidian).output("nwell.1", "nwell.1 : min. nwell width : 0.48um")
# nwell.2a: no number anywhere.
nwell.space(euclidian).output("nwell.2a", "nwell.2a : min. nwell spacing (merged if less)")
# hvtp.1: well formed, the parser's control.
hvtp.width(0.38, euclidian).output("hvtp.1", "hvtp.1 : min. hvtp width : 0.38um")
