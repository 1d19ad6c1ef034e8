* rppd sheet resistance that is no number
.LIB res_typ
  .param rsh_rppd  = 2x60
.ENDL res_typ
