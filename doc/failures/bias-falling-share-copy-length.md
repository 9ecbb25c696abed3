# bias: unequal tap steps from short lvt copies

With the falling share's lvt mirror at 10/2 um, operating points at tt,
1.8 V read hi minus mid 0.3665 V and mid minus lo 0.3746 V at 27 C, and
0.3790 V against 0.3875 V at 125 C. The copy into the sum diode has its
drain near 0.72 V and the copy into the ladder top near 1.26 V, and a 2 um
lvt pfet has enough output conductance there to make the ladder's top and
bottom currents differ by 2 %. The lvt mirror is now 10/4 um, and the two
steps read 0.3659 and 0.3679 V at 27 C in the same run.
