# a signoff configuration with an empty cell list
[library]
cells = []
