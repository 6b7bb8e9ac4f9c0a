.. Written by `make margins` (yelmir/margins.py) from signoff sim runs of the schematic netlists.

Saturation margins
==================

Each figure is the least |vds| - |vdsat| in mV of a signal-path transistor, or of the
least of a group of parallel units, over the two span ends x = -0.2 and x = +0.4 at each
corner. Each run is one transient of the whole channel (ip/yelmir.spice in the fixture of
the benches, no mismatch) read at the end of its first integration, so the integrator is
judged with OUT at its span end and the core in the same run. The runs are signoff sim on
a configuration that the script writes under build/margins, which is signoff/yelmir.toml with
this one bench added.

Switches, the enable and reset logic and the bias generators are left out, by the rule in
yelmir/margins.py. A device made of two series segments is judged by its top segment.
The least margin asked of every device is 50 mV.

================  ======  ======  =======  =======  ======  =====  ==============
Device            tt      ss_hot  ss_cold  ff_cold  ff_hot  Least  At
================  ======  ======  =======  =======  ======  =====  ==============
xexc.xin1..10     118.9   121.3   102.5    106.9    121.2   102.5  ss_cold x=0.4
xexc.xinc1..10    363.7   247.5   601.2    426.2    75.0    75.0   ff_hot x=-0.2
xexc.xexc1..10    117.0   120.9   97.6     104.1    124.6   97.6   ss_cold x=0.4
xexc.xexcc1..10   188.8   212.9   147.7    167.3    234.6   147.7  ss_cold x=0.4
xexc.xexco1..10   641.3   328.9   629.8    922.2    253.9   253.9  ff_hot x=0.4
xexc.xexcdiv      120.4   121.4   100.8    109.9    124.7   100.8  ss_cold x=0.4
xexc.xexcdivc     518.0   261.4   415.4    759.4    246.6   246.6  ff_hot x=-0.2
xcopy.xref1..10   73.4    69.0    61.7     66.3     70.5    61.7   ss_cold x=0.4
xcopy.xrefc1..10  151.8   170.9   118.5    134.3    188.7   118.5  ss_cold x=0.4
xcopy.xrefo1..10  645.6   329.1   632.6    927.0    254.7   254.7  ff_hot x=0.4
xcopy.xrefdiv     76.0    68.1    64.3     71.2     67.7    64.3   ss_cold x=0.4
xcopy.xrefdivc    369.9   113.1   299.6    612.1    67.6    67.6   ff_hot x=-0.2
xcopy.xsin1       132.0   162.3   110.8    107.6    156.6   107.6  ff_cold x=-0.2
xcopy.xsout1      132.6   163.1   111.2    108.2    157.5   108.2  ff_cold x=-0.2
xcopy.xsinc       322.7   198.4   437.6    412.1    175.7   175.7  ff_hot x=0.4
xcopy.xsoutc      438.1   309.8   526.7    530.9    317.0   309.8  ss_hot x=-0.2
xamp.xpt          494.6   367.8   237.9    648.9    470.4   237.9  ss_cold x=0.4
xamp.xp1a+xp1b    349.1   266.1   449.2    393.9    159.3   159.3  ff_hot x=-0.2
xamp.xp2a+xp2b    349.6   266.4   446.1    394.9    161.7   161.7  ff_hot x=-0.2
xamp.xn3a+xn3b    397.6   339.4   473.7    437.3    302.2   302.2  ff_hot x=0.4
xamp.xn4a+xn4b    397.2   339.1   476.9    436.4    299.8   299.8  ff_hot x=-0.2
xamp.xn5          789.7   617.9   501.7    990.9    744.5   501.7  ss_cold x=0.4
xamp.xp6          575.7   483.5   775.8    612.1    320.4   320.4  ff_hot x=-0.2
xota.xmt          247.7   246.7   214.8    251.6    285.6   214.8  ss_cold x=-0.2
xota.xm1          193.9   197.8   136.7    191.9    234.1   136.7  ss_cold x=-0.2
xota.xm2          185.5   188.4   129.6    183.1    224.1   129.6  ss_cold x=0.4
xota.xm3          871.1   554.0   875.8    1133.8   471.7   471.7  ff_hot x=-0.2
xota.xm4          847.9   515.0   837.8    1135.3   445.7   445.7  ff_hot x=0.4
xota.xmpb1        1015.3  753.8   1001.3   1238.0   661.4   661.4  ff_hot x=0.4
xota.xmpb2        1034.5  773.0   1016.4   1263.5   683.3   683.3  ff_hot x=-0.2
xota.xmp1         116.4   136.8   86.7     98.8     153.6   86.7   ss_cold x=0.4
xota.xmp2         121.6   144.0   91.7     101.9    159.2   91.7   ss_cold x=-0.2
xota.xmpc1        962.7   797.9   785.5    1136.0   793.9   785.5  ss_cold x=0.4
xota.xmpc2        359.1   159.6   205.5    539.0    133.8   133.8  ff_hot x=-0.2
xota.xm7          337.4   201.9   428.0    428.5    187.0   187.0  ff_hot x=-0.2
xota.xm8          208.0   227.5   170.5    169.0    218.8   169.0  ff_cold x=0.4
xota.xm9          66.3    75.0    53.6     56.4     82.3    53.6   ss_cold x=0.4
xota.xm10         65.1    74.5    51.5     54.5     82.0    51.5   ss_cold x=0.4
================  ======  ======  =======  =======  ======  =====  ==============

OUT at the end of the integration, in V:

====  ======  ======  =======  =======  ======
x     tt      ss_hot  ss_cold  ff_cold  ff_hot
====  ======  ======  =======  =======  ======
-0.2  1.1666  1.1362  1.2026   1.2038   1.1361
0.4   0.3782  0.4356  0.3026   0.3092   0.4368
====  ======  ======  =======  =======  ======

Misses
------

Every device keeps at least 50 mV in every run.
