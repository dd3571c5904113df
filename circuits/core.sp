* ==============================================================================
* core.sp        four capacitor cells with matched switches
* ==============================================================================

.include cell.sp

.subckt core vdd vss yp yn zp zn vrst
+ in0 in1 in2 in3 ip0 ip1 ip2 ip3 rb0 rb1 rb2 rb3
+ cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3

XCELL0 vdd vss yp yn zp zn vrst in0 ip0 rb0 cp0 cn0 cell
XCELL1 vdd vss yp yn zp zn vrst in1 ip1 rb1 cp1 cn1 cell
XCELL2 vdd vss yp yn zp zn vrst in2 ip2 rb2 cp2 cn2 cell
XCELL3 vdd vss yp yn zp zn vrst in3 ip3 rb3 cp3 cn3 cell

.ends core
