* matrix unit: one dcell, its tap and one chain resistor
.subckt unit in tap chain vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss
xcell in tap vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xres tap chain vss rppd w=1u l=23u b=0 $ as in the matrix chain
.ends unit
