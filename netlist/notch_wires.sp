.subckt notch_wires vss ramp vref ibp ibc ramp_en trip bgood cal trim0 trim1 trim2 trim3 trim4 start run
* Route estimates between blocks on Metal2, 0.2 um wide: 0.1 fF/um (the kit's Magic extraction
* deck gives 18.2 aF/um2 of area and 34.8 aF/um of fringe per edge to substrate; neighbours add
* about 30%). Lengths assume the core and the comparator side by side and the pins on one edge.
* core to comparator
cw_ramp    ramp    vss 10f  $ 100 um
cw_vref    vref    vss 10f  $ 100 um
cw_ibp     ibp     vss 10f  $ 100 um
cw_ibc     ibc     vss 10f  $ 100 um
* pulse block to core and comparator
cw_ramp_en ramp_en vss 8f   $ 80 um
cw_trip    trip    vss 8f   $ 80 um
* pins to the blocks
cw_bgood   bgood   vss 10f  $ 100 um
cw_cal     cal     vss 12f  $ 120 um
cw_trim0   trim0   vss 12f  $ 120 um
cw_trim1   trim1   vss 12f  $ 120 um
cw_trim2   trim2   vss 12f  $ 120 um
cw_trim3   trim3   vss 12f  $ 120 um
cw_trim4   trim4   vss 12f  $ 120 um
cw_start   start   vss 6f   $ 60 um
cw_run     run     vss 6f   $ 60 um
.ends notch_wires
