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

==================  =====  ======  =======  =======  ======  =====  ==============
Device              tt     ss_hot  ss_cold  ff_cold  ff_hot  Least  At
==================  =====  ======  =======  =======  ======  =====  ==============
xexc.xin1..10       118.9  121.3   102.5    106.9    121.2   102.5  ss_cold x=-0.2
xexc.xinc1..10      363.7  247.5   601.2    426.2    75.0    75.0   ff_hot x=0.4
xexc.xexc1..10      117.0  120.9   97.6     104.1    124.6   97.6   ss_cold x=0.4
xexc.xexcc1..10     188.8  212.9   147.7    167.3    234.6   147.7  ss_cold x=0.4
xexc.xexco1..10     641.3  328.9   629.8    922.2    253.9   253.9  ff_hot x=0.4
xexc.xexcdiv        120.3  120.9   100.8    110.0    124.3   100.8  ss_cold x=-0.2
xexc.xexcdivc       504.7  212.5   423.8    775.4    208.2   208.2  ff_hot x=-0.2
xcopy.xref1..10     73.4   69.1    61.7     66.3     70.5    61.7   ss_cold x=0.4
xcopy.xrefc1..10    151.8  170.9   118.5    134.3    188.7   118.5  ss_cold x=0.4
xcopy.xrefo1..10    645.6  329.2   632.7    927.0    254.7   254.7  ff_hot x=0.4
xcopy.xrefdiv       74.9   69.7    61.2     69.0     72.1    61.2   ss_cold x=0.4
xcopy.xrefdivc      370.6  111.9   304.2    613.8    62.8    62.8   ff_hot x=-0.2
xcopy.xsin1         98.2   119.5   84.7     80.7     115.1   80.7   ff_cold x=-0.2
xcopy.xsout1        98.8   120.0   85.2     81.5     115.9   81.5   ff_cold x=-0.2
xcopy.xsinc         313.2  220.4   407.9    374.8    187.4   187.4  ff_hot x=0.4
xcopy.xsoutc        415.1  281.5   502.8    510.0    289.3   281.5  ss_hot x=-0.2
xamp.xpt            625.6  486.8   312.6    796.5    610.3   312.6  ss_cold x=0.4
xamp.xp1a+xp1b      395.8  248.9   671.0    479.5    57.2    57.2   ff_hot x=-0.2
xamp.xp2a+xp2b      396.2  248.3   669.8    481.0    57.6    57.6   ff_hot x=-0.2
xamp.xns1a+xns1b    77.4   60.5    59.8     84.3     84.9    59.8   ss_cold x=0.4
xamp.xns2a+xns2b    77.1   61.1    61.1     83.0     84.6    61.1   ss_hot x=-0.2
xamp.xnc1a+xnc1b    388.4  143.5   168.7    648.5    254.9   143.5  ss_hot x=0.4
xamp.xnc2a+xnc2b    297.6  233.7   398.6    342.5    177.4   177.4  ff_hot x=-0.2
xamp.xpl1a+xpl1b    98.5   98.5    99.5     93.9     79.9    79.9   ff_hot x=0.4
xamp.xpl2a+xpl2b    98.8   94.5    95.1     97.5     79.5    79.5   ff_hot x=0.4
xamp.xpc1a+xpc1b    415.2  307.9   637.1    464.7    146.6   146.6  ff_hot x=-0.2
xamp.xpc2a+xpc2b    434.6  129.9   351.5    711.9    134.1   129.9  ss_hot x=0.4
xamp.xn5            634.2  417.4   381.1    867.3    539.7   381.1  ss_cold x=0.4
xamp.xpd            505.5  408.7   719.9    547.3    235.3   235.3  ff_hot x=-0.2
xota.xmt            230.7  228.7   194.8    236.2    272.0   194.8  ss_cold x=-0.2
xota.xm1a+xm1b      192.2  192.0   145.4    180.9    206.3   145.4  ss_cold x=-0.2
xota.xm2a+xm2b      186.7  184.7   140.5    175.8    198.5   140.5  ss_cold x=0.4
xota.xm3a+xm3b      908.5  615.8   906.6    1181.1   545.3   545.3  ff_hot x=-0.2
xota.xm4a+xm4b      893.5  598.4   891.0    1169.1   529.2   529.2  ff_hot x=0.4
xota.xmpb1a+xmpb1b  781.7  476.5   816.2    1054.0   377.8   377.8  ff_hot x=0.4
xota.xmpb2a+xmpb2b  793.3  489.1   826.2    1064.9   390.2   390.2  ff_hot x=-0.2
xota.xmp1a+xmp1b    90.4   100.6   68.4     80.1     114.9   68.4   ss_cold x=0.4
xota.xmp2a+xmp2b    94.8   105.6   71.8     83.4     119.5   71.8   ss_cold x=-0.2
xota.xmpc1a+xmpc1b  923.6  753.6   744.5    1100.4   756.3   744.5  ss_cold x=0.4
xota.xmpc2a+xmpc2b  340.7  144.9   187.6    520.0    119.1   119.1  ff_hot x=-0.2
xota.xm7a+xm7b      359.9  244.9   457.7    437.5    214.6   214.6  ff_hot x=-0.2
xota.xm8a+xm8b      191.2  205.6   157.8    151.6    200.7   151.6  ff_cold x=0.4
xota.xm9a+xm9b      74.8   87.8    64.6     65.7     91.5    64.6   ss_cold x=0.4
xota.xm10a+xm10b    73.4   87.1    62.5     63.6     91.0    62.5   ss_cold x=0.4
==================  =====  ======  =======  =======  ======  =====  ==============

OUT at the end of the integration, in V:

====  ======  ======  =======  =======  ======
x     tt      ss_hot  ss_cold  ff_cold  ff_hot
====  ======  ======  =======  =======  ======
-0.2  1.1645  1.1345  1.2003   1.2001   1.1343
0.4   0.3743  0.4342  0.3054   0.3032   0.4336
====  ======  ======  =======  =======  ======

Misses
------

Every device keeps at least 50 mV in every run.
