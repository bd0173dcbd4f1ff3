# Deliberate test bug: writes a damaged copy of the routed GDS (to the out= file in build/tests) with a met1 square below the minimum width; the routed GDS is only read.
# Planted fault for the block DRC: a 0.10 x 0.10 um met1 square (met1.1 width 0.14) added
# to the top cell of the routed GDS, away from other metal1.
#   klayout -b -r add_sliver.py -rd inp=IN.gds -rd out=OUT.gds
import pya
ly = pya.Layout()
ly.read(inp)
top = ly.top_cell()
top.shapes(ly.layer(68, 20)).insert(pya.Box(1000, 1000, 1100, 1100))
ly.write(out)
print("SLIVER_ADDED")
