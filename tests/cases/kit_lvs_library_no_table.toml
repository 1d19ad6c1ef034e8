# a signoff configuration without a [library] table
[[cell]]
name = "mos_nf4"
