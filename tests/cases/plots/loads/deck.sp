deck
.include block.spice
* cwire x 0 99f
cbl bl 0 20f
cwl wl 0 0.018p
xb bl wl block
.end
