Pump check
==========

The pump current is a fixed fraction of vdd across an rppd resistor of the
same type and width as the filter's R1, so Icp·R1 follows only the supply.
``make pump-check`` (benches/pump_check.sh) simulates the pump on the
schematic transistors with vctrl held by a source, switches up and down on in
turn, and simulates R1 with the filter's own geometry at the same corner and
temperature. The table is that script's output from the run on this commit's
circuits (process, temperature in °C, supply in V, currents in µA, R1 in
kΩ, Icp·R1 in V, deviation from the tt 27 °C 1.2 V value, up/down mismatch at
vctrl 0.6 V, and the spread of Icp over vctrl 0.3 to 0.9 V, all in percent).

::

   process temp_c vdd_v   iup_ua   idn_ua   icp_ua  r1_kohm icpr1_v dev_pct updn_pct span_pct
   tt          27   1.2   401.25   399.28   400.27  12.9859  5.1979   +0.00    2.79    1.42
   tt         -40   1.2   405.34   403.06   404.20  12.8715  5.2027   +0.09    2.97    1.56
   tt         105   1.2   395.72   394.82   395.27  13.1771  5.2085   +0.20    3.00    1.32
   ss          27   1.2   360.98   358.13   359.56  14.2705  5.1310   -1.29    2.51    1.30
   ss         -40   1.2   364.66   361.39   363.02  14.1438  5.1345   -1.22    3.03    1.40
   ss         105   1.2   355.97   353.88   354.92  14.4818  5.1400   -1.11    2.65    1.24
   ff          27   1.2   450.63   449.60   450.11  11.7013  5.2669   +1.33    3.25    1.49
   ff         -40   1.2   455.59   454.17   454.88  11.5993  5.2763   +1.51    3.46    1.67
   ff         105   1.2   444.13   445.51   444.82  11.8724  5.2811   +1.60    3.69    1.36
   ss          27  1.14   340.06   337.18   338.62  14.2705  4.8323   -7.03    3.12    1.85
   ss         -40  1.14   343.55   339.90   341.73  14.1438  4.8333   -7.01    3.14    1.92
   ss         105  1.14   335.25   333.32   334.29  14.4818  4.8411   -6.86    3.67    1.95
   ff          27  1.26   476.82   475.28   476.05  11.7013  5.5704   +7.17    2.61    1.12
   ff         -40  1.26   482.38   480.49   481.44  11.5993  5.5843   +7.43    2.79    1.27
   ff         105  1.26   469.66   470.65   470.16  11.8724  5.5819   +7.39    3.01    0.98
   largest deviation of icp*r1 from tt 27 C 1.2 V: 7.43 % over all points, 1.60 % at 1.2 V

At 1.2 V, Icp·R1 holds within ±1.6 % over process and -40 to 105 °C, as the
design review asked. At the corner supplies it moves with vdd, -7.0 % at
1.14 V and +7.4 % at 1.26 V, because the current is a fixed fraction of vdd
by design. The plan's budget of ±5 % over supply as well cannot hold with that
scheme; the loop model will carry the measured Icp·R1 of each corner into the
bandwidth rows.
