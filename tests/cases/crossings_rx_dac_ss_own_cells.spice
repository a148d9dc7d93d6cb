* cells of bench rx_dac, from build/circuits
.subckt rx_dac code0 code1 code2 code3 code4 code5 out vdd vss
*.ipin code0
*.ipin code1
*.ipin code2
*.ipin code3
*.ipin code4
*.ipin code5
*.opin out
*.iopin vdd
*.iopin vss
N1 code_bar0 code0 vdd vdd pmos_rvt nfin=1 l=20n
N2 code_bar0 code0 vss vss nmos_rvt nfin=1 l=20n
N3 leg0 code_bar0 vdd vdd pmos_rvt nfin=11 l=20n
N4 leg0 code_bar0 vss vss nmos_rvt nfin=8 l=20n
R1 leg0 node0 '59.3k*rscale' m=1
R2 node0 node1 '30k*rscale' m=1
N5 code_bar1 code1 vdd vdd pmos_rvt nfin=1 l=20n
N6 code_bar1 code1 vss vss nmos_rvt nfin=1 l=20n
N7 leg1 code_bar1 vdd vdd pmos_rvt nfin=11 l=20n
N8 leg1 code_bar1 vss vss nmos_rvt nfin=8 l=20n
R3 leg1 node1 '59.3k*rscale' m=1
R4 node1 node2 '30k*rscale' m=1
N9 code_bar2 code2 vdd vdd pmos_rvt nfin=1 l=20n
N10 code_bar2 code2 vss vss nmos_rvt nfin=1 l=20n
N11 leg2 code_bar2 vdd vdd pmos_rvt nfin=11 l=20n
N12 leg2 code_bar2 vss vss nmos_rvt nfin=8 l=20n
R5 leg2 node2 '59.3k*rscale' m=1
R6 node2 node3 '30k*rscale' m=1
N13 code_bar3 code3 vdd vdd pmos_rvt nfin=1 l=20n
N14 code_bar3 code3 vss vss nmos_rvt nfin=1 l=20n
N15 leg3 code_bar3 vdd vdd pmos_rvt nfin=11 l=20n
N16 leg3 code_bar3 vss vss nmos_rvt nfin=8 l=20n
R7 leg3 node3 '59.3k*rscale' m=1
R8 node3 node4 '30k*rscale' m=1
N17 code_bar4 code4 vdd vdd pmos_rvt nfin=1 l=20n
N18 code_bar4 code4 vss vss nmos_rvt nfin=1 l=20n
N19 leg4 code_bar4 vdd vdd pmos_rvt nfin=11 l=20n
N20 leg4 code_bar4 vss vss nmos_rvt nfin=8 l=20n
R9 leg4 node4 '59.3k*rscale' m=1
R10 node4 out '30k*rscale' m=1
N21 code_bar5 code5 vdd vdd pmos_rvt nfin=1 l=20n
N22 code_bar5 code5 vss vss nmos_rvt nfin=1 l=20n
N23 leg5 code_bar5 vdd vdd pmos_rvt nfin=11 l=20n
N24 leg5 code_bar5 vss vss nmos_rvt nfin=8 l=20n
R11 leg5 out '59.3k*rscale' m=1
R12 tail node0 '59.3k*rscale' m=1
N25 tail vdd vss vss nmos_rvt nfin=8 l=20n
R13 out vss '11.34k*rscale' m=1
C1 out vss '100f*cscale' m=1
* wire load, one a local net
Cwire_code_bar0 code_bar0 0 {cwire}
Cwire_leg0 leg0 0 {cwire}
Cwire_node0 node0 0 {cwire}
Cwire_node1 node1 0 {cwire}
Cwire_code_bar1 code_bar1 0 {cwire}
Cwire_leg1 leg1 0 {cwire}
Cwire_node2 node2 0 {cwire}
Cwire_code_bar2 code_bar2 0 {cwire}
Cwire_leg2 leg2 0 {cwire}
Cwire_node3 node3 0 {cwire}
Cwire_code_bar3 code_bar3 0 {cwire}
Cwire_leg3 leg3 0 {cwire}
Cwire_node4 node4 0 {cwire}
Cwire_code_bar4 code_bar4 0 {cwire}
Cwire_leg4 leg4 0 {cwire}
Cwire_code_bar5 code_bar5 0 {cwire}
Cwire_leg5 leg5 0 {cwire}
Cwire_tail tail 0 {cwire}
.ends
