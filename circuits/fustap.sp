* fustap top level
.subckt fustap inp inn outp outn iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd vss
xcore inp inn outp outn o3p o3n o3p o3n o5p o5n o5p o5n o7p o7n o7p o7n o7p o7n dprep dpren dprep dpren dloss dloss iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd vss fustap_core
.ends fustap

* every loop is opened here at a pair of ports so a bench can inject in series or hold it:
* the gates of the three feedback pairs, the sense inputs of the offset loop and of the detector's own loop,
* and the detector's hysteresis select
.subckt fustap_core inp inn outp outn o3p o3n fg2p fg2n o5p o5n fg4p fg4n o7p o7n fg6p fg6n senp senn dprep dpren dsenp dsenn dloss dhys iref pd_on squelch_on lvl1 lvl2 lvl3 cmp_d vdd dvdd vss
xcascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n fg2p fg2n fg4p fg4n fg6p fg6n vbn vbf vdd vss cascade
xhold senp senn holdp holdn pd vdd vss sense_hold
xoffset holdp holdn o1p o1n vbn vdd vss offset_loop
xbias iref vbn vbf vdd vss vg vg vgf vgf pd pdb bias_tree
xcml o7p o7n outp outn vbn sq sqb vdd vss cml_output
xdet o5p o5n dprep dpren dsenp dsenn lv1 lv2 lv3 pd pdb cmp dloss dhys vbn vdd vss los_detector
xif pd_on squelch_on lvl1 lvl2 lvl3 pd pdb sq sqb lv1 lv2 lv3 cmp cmp_d vdd dvdd vss los_interface
xwires_route inp inn o1p o1n o5p o5n o7p o7n outp outn fg2p fg2n fg4p fg4n fg6p fg6n senp senn vss wires_route
.ends fustap_core

* estimated routes between blocks, kept until the top-level routing is extracted
* the straps that close the feedback pairs and the offset loop's sense lines sit on the open side of each break
* route_load scales every estimate, for a case with the routes doubled
.subckt wires_route inp inn o1p o1n o5p o5n o7p o7n outp outn fg2p fg2n fg4p fg4n fg6p fg6n senp senn vss
cinp inp vss {5e-15*route_load}
cinn inn vss {5e-15*route_load}
cin inp inn {0.3e-15*route_load}
co1p o1p vss {4e-15*route_load}
co1n o1n vss {4e-15*route_load}
co1 o1p o1n {0.5e-15*route_load}
co5p o5p vss {1e-15*route_load}
co5n o5n vss {1e-15*route_load}
co7p o7p vss {4e-15*route_load}
co7n o7n vss {4e-15*route_load}
co7 o7p o7n {0.5e-15*route_load}
coutp outp vss {10e-15*route_load}
coutn outn vss {10e-15*route_load}
cout outp outn {1e-15*route_load}
cfg2p fg2p vss {1e-15*route_load}
cfg2n fg2n vss {1e-15*route_load}
cfg4p fg4p vss {1e-15*route_load}
cfg4n fg4n vss {1e-15*route_load}
cfg6p fg6p vss {1e-15*route_load}
cfg6n fg6n vss {1e-15*route_load}
csenp senp vss {1e-15*route_load}
csenn senn vss {1e-15*route_load}
.ends wires_route
