* rppd sheet resistance at two resistor corners, with a mismatch section between
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
.ENDL res_typ

.LIB res_typ_mismatch
  .param rsh_rppd  = 999.0
.ENDL res_typ_mismatch

.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs
