* cp stub
.subckt cp up upb dn dnb cp_code0 cp_code1 cp_code2 cp_code3 cp_en icp_ref vctrl vdda vss
.ends cp
