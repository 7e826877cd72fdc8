[[cell]]
name = "ilfd"
layout = "build/gds/ilfd.gds"
extracted = "tests/cases/drift/ilfd_extracted.spice"
