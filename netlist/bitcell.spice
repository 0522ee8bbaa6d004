.subckt bitcell bl blb wl vdda vss
Xleft qb q bl wl vdda vss bitcell_half
Xright q qb blb wl vdda vss bitcell_half
.ends bitcell
