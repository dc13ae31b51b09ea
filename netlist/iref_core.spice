* IREF100N core: bias, subthreshold cell, start-up and trim mirror (instances only)
.subckt iref_core vdd vss c0 c1 c2 c3 c4 c5 tsel rnd iout itrim ihalf

xbmul vdd vss vb pb pb bmul
xcell vdd vss vb pg fb g stcell
xstart vdd vss pb vb pg g startup
xdac vdd vss pg fb c0 c1 c2 c3 c4 c5 tsel rnd iout itrim ihalf trimdac

.ends iref_core
