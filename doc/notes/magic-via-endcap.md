# Via cuts at the end of a driver supply bus

With stage 2 at 300/150 um and stage 1 about 1.5 times the present sizes, the kit's KLayout deck found eight M3.c1 errors (Metal3 endcap enclosure of Via2) at both ends of the three driver supply buses. The buses painted their Via2 area with no Metal3 beyond it, so the Metal3 edge was the area's edge. Magic centres its grid of cuts in the area, and the enclosure of the last cut then depends on the bus length. At the present sizes the end cuts happened to sit far enough inside, and at the wider sizes they came within 0.01 um of the edge. Every via area of the script now has both metals grown 0.05 um beyond it, which holds the 0.05 um endcap for any bus length.
