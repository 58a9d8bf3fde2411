* bisque: the macro, bq_afe and bq_ctrl (a level above the leaf cells, .included by decks)
* bq_ctrl is the routed netlist in the kit's cell SPICE (cells/bq_ctrl_gl.spice); LOOP_RST
* stays inside. Pins as the datasheet gives them.
.subckt bisque VDD VSS CLK VREFP VREFN EN RST_N CHOP_EN START MODE TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2
+ COUNT1 COUNT0 DONE BUSY BS
xafe VDD VSS CLK VREFP VREFN EN CHOP_EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LOOP_RST BS bq_afe
xctrl VDD VSS CLK RST_N START MODE BS COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6
+ COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BUSY LOOP_RST bq_ctrl
.ends bisque
