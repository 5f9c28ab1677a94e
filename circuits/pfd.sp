* pfd stub
.subckt pfd ref fb up upb dn dnb window_fail vddd vss
.ends pfd
