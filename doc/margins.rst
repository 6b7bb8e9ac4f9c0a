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

================  =====  ======  =======  =======  ======  =====  ==============
Device            tt     ss_hot  ss_cold  ff_cold  ff_hot  Least  At
================  =====  ======  =======  =======  ======  =====  ==============
xexc.xin1..10     118.9  121.3   102.5    106.9    121.2   102.5  ss_cold x=0.4
xexc.xinc1..10    363.7  247.5   601.2    426.2    75.0    75.0   ff_hot x=-0.2
xexc.xexc1..10    117.0  120.9   97.6     104.1    124.6   97.6   ss_cold x=0.4
xexc.xexcc1..10   188.8  212.9   147.7    167.3    234.6   147.7  ss_cold x=0.4
xexc.xexco1..10   641.3  328.9   629.8    922.2    253.9   253.9  ff_hot x=0.4
xexc.xexcdiv      120.3  120.9   100.8    110.0    124.3   100.8  ss_cold x=0.4
xexc.xexcdivc     504.7  212.5   423.8    775.4    208.2   208.2  ff_hot x=0.4
xcopy.xref1..10   73.4   69.0    61.7     66.3     70.5    61.7   ss_cold x=0.4
xcopy.xrefc1..10  151.8  170.9   118.5    134.3    188.7   118.5  ss_cold x=0.4
xcopy.xrefo1..10  645.6  329.1   632.6    927.0    254.7   254.7  ff_hot x=0.4
xcopy.xrefdiv     76.0   68.2    64.3     71.2     67.8    64.3   ss_cold x=0.4
xcopy.xrefdivc    369.3  112.5   299.0    611.4    67.0    67.0   ff_hot x=-0.2
xcopy.xsin1       98.2   119.5   84.7     80.7     115.1   80.7   ff_cold x=-0.2
xcopy.xsout1      98.8   120.0   85.2     81.5     115.9   81.5   ff_cold x=-0.2
xcopy.xsinc       313.2  220.4   407.9    374.8    187.4   187.4  ff_hot x=0.4
xcopy.xsoutc      415.6  283.1   505.8    510.2    290.4   283.1  ss_hot x=-0.2
xamp.xpt          474.7  344.6   221.6    632.2    446.2   221.6  ss_cold x=0.4
xamp.xp1a+xp1b    335.5  249.5   437.8    381.9    142.2   142.2  ff_hot x=-0.2
xamp.xp2a+xp2b    336.0  249.8   434.7    382.8    144.6   144.6  ff_hot x=-0.2
xamp.xn3a+xn3b    406.1  348.6   481.5    445.0    311.3   311.3  ff_hot x=0.4
xamp.xn4a+xn4b    405.6  348.3   484.6    444.1    308.9   308.9  ff_hot x=-0.2
xamp.xn5          778.8  604.1   492.8    982.0    730.9   492.8  ss_cold x=0.4
xamp.xp6          575.7  483.5   775.8    612.1    320.4   320.4  ff_hot x=-0.2
xota.xmt          230.7  228.7   194.8    236.2    272.0   194.8  ss_cold x=-0.2
xota.xm1          192.3  192.2   145.6    180.9    206.2   145.6  ss_cold x=-0.2
xota.xm2          186.7  184.9   140.7    175.8    198.5   140.7  ss_cold x=0.4
xota.xm3          908.2  615.6   906.3    1180.8   544.9   544.9  ff_hot x=-0.2
xota.xm4          893.2  598.2   890.6    1168.7   528.8   528.8  ff_hot x=0.4
xota.xmpb1        781.5  476.0   815.7    1054.0   377.8   377.8  ff_hot x=0.4
xota.xmpb2        793.1  488.7   825.8    1064.9   390.2   390.2  ff_hot x=-0.2
xota.xmp1         90.6   100.7   68.5     80.4     115.3   68.5   ss_cold x=0.4
xota.xmp2         95.0   105.7   71.9     83.7     119.8   71.9   ss_cold x=-0.2
xota.xmpc1        923.7  753.7   744.6    1100.5   756.5   744.6  ss_cold x=0.4
xota.xmpc2        337.5  142.1   184.1    515.2    116.2   116.2  ff_hot x=-0.2
xota.xm7          359.6  244.8   457.5    437.0    214.0   214.0  ff_hot x=-0.2
xota.xm8          192.8  204.9   153.4    155.1    201.6   153.4  ss_cold x=0.4
xota.xm9          74.9   87.8    64.6     65.9     91.7    64.6   ss_cold x=0.4
xota.xm10         73.5   87.1    62.4     63.8     91.2    62.4   ss_cold x=0.4
================  =====  ======  =======  =======  ======  =====  ==============

OUT at the end of the integration, in V:

====  ======  ======  =======  =======  ======
x     tt      ss_hot  ss_cold  ff_cold  ff_hot
====  ======  ======  =======  =======  ======
-0.2  1.1676  1.1372  1.2037   1.2049   1.1371
0.4   0.3760  0.4335  0.3009   0.3067   0.4346
====  ======  ======  =======  =======  ======

Misses
------

Every device keeps at least 50 mV in every run.
