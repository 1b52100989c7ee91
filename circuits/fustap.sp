* fustap top level
.subckt fustap inp inn outp outn iref vdd vss
xcore inp inn outp outn o7p o7n o7p o7n iref vdd vss fustap_core
.ends fustap

* the offset loop's sense inputs are ports here so the loop bench can inject in series with them
.subckt fustap_core inp inn outp outn o7p o7n senp senn iref vdd vss
xcascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n vbn vdd vss cascade
xoffset senp senn o1p o1n vbn vdd vss offset_loop
xbias iref vbn vdd vss bias_tree
xcml o7p o7n outp outn vbn vdd vss cml_output
xwires_cascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n vss wires_cascade
xwires_route inp inn o1p o1n o7p o7n outp outn vss wires_route
.ends fustap_core

* estimated wire loads inside the cascade cell, removed once the cascade is drawn and extracted
.subckt wires_cascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n vss
cinp inp vss 3f
cinn inn vss 3f
co1p o1p vss 3f
co1n o1n vss 3f
co2p o2p vss 5f
co2n o2n vss 5f
co3p o3p vss 5f
co3n o3n vss 5f
co4p o4p vss 5f
co4n o4n vss 5f
co5p o5p vss 5f
co5n o5n vss 5f
co6p o6p vss 5f
co6n o6n vss 5f
co7p o7p vss 3f
co7n o7n vss 3f
.ends wires_cascade

* estimated routes between blocks, kept until the top-level routing is extracted
.subckt wires_route inp inn o1p o1n o7p o7n outp outn vss
cinp inp vss 7f
cinn inn vss 7f
co1p o1p vss 4f
co1n o1n vss 4f
co7p o7p vss 4f
co7n o7n vss 4f
coutp outp vss 10f
coutn outn vss 10f
.ends wires_route
