* array_core, stand-in extraction
.subckt array_core a b
rcore a b 2k
.ends array_core
