* array_core, stand-in extraction
.subckt array_core a b
* 2 kOhm, twice the deck's own array core
rcore a b 2k
.ends array_core
