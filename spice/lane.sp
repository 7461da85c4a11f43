.subckt lane near vdd vss
xcnear near vss cap_cmim w=5.16u l=5.16u ; half of 80 fF route
xroute near far vss rppd w=4u l=0.4u b=0 ; 40 ohm route, 43 ohm with heads
xcfar far vss cap_cmim w=5.16u l=5.16u ; half of 80 fF route
xclane far vss cap_cmim w=4.62u l=4.62u ; four 8 fF lane inputs
.ends lane
