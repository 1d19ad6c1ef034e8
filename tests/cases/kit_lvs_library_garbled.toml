# a signoff configuration cut off in its [library] table
[library]
cells = ["mos_nf4", "abba_p2"
layout = 
