[[cell]]
name = "ilfd"
extracted = "tests/cases/drift/ilfd_extracted.spice"
