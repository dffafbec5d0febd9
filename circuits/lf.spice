.subckt lf vdd vss vctrl
* r1, 20.3 kohm in three segments of the pump's reference resistor width
xr1a vctrl r1a vss rppd w=1u l=26u b=0
xr1b r1a r1b vss rppd w=1u l=26u b=0
xr1c r1b mid vss rppd w=1u l=26u b=0

* c1, 20.4 pF in four plates
xc1a mid vss cap_cmim w=58.3u l=58.3u
xc1b mid vss cap_cmim w=58.3u l=58.3u
xc1c mid vss cap_cmim w=58.3u l=58.3u
xc1d mid vss cap_cmim w=58.3u l=58.3u

* c2, 0.9 pF
xc2 vctrl vss cap_cmim w=24.44u l=24.44u
.ends lf
