* ---------------------------------------------------------------------------
* harrow_sense.spice  read path top level with wire loads
* ---------------------------------------------------------------------------

.subckt harrow_sense VDD VSS START SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ MP0 MP1 MP2 MP3 MP4 MP5 MP6 MP7 MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 SL Q QB

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xsel VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 blp bln
+ MP0 MP1 MP2 MP3 MP4 MP5 MP6 MP7 MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 ctx_select
xsa  VDD VSS sen blp bln SL outp outn redsa
xtim VDD VSS START sen sen_timer
xlat VDD VSS outp outn Q QB out_latch

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* The bit lines inside ctx_select and redsa come with their layouts; these
* are the short runs between the two cells. SL collects all sixteen
* junction bottoms outside the IP.
xwblp blp VSS cparasitic c=2f
xwbln bln VSS cparasitic c=2f
xwsl  SL  VSS cparasitic c=10f
xwsen sen VSS cparasitic c=5f
xwop  outp VSS cparasitic c=1f
xwon  outn VSS cparasitic c=1f
* Q drives the route to the capture flop outside the IP, about 50 um of
* Metal2.
xwq   Q    VSS cparasitic c=5f

.ends harrow_sense
