* rppd sheet resistance of zero
.LIB res_typ
  .param rsh_rppd  = 0
.ENDL res_typ
