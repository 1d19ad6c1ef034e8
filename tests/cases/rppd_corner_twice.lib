* rppd sheet resistance given twice in one corner
.LIB res_typ
  .param rsh_rppd  = 260.0
  .param rsh_rppd  = 270.0
.ENDL res_typ
