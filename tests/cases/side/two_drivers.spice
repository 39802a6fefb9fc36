* two cells with devices of the same name
.subckt powering8m_level3_na sh_in gate vddh vddm
XQH h gate vddm h sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XCN spc spc_in vddl vddl sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends

.subckt powering8m_level3_pb sh_in gate vddh vddm
XQH h gate vddm h sg13_hv_pmos w=8u l=0.5u ng=2 m=1
.ends
