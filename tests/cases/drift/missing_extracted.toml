[[cell]]
name = "ilfd"
layout = "build/gds/ilfd.gds"
extracted = "tests/cases/drift/no_such_netlist.spice"
