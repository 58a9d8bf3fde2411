* bq_ctrl: conversion control, routed by the stock OpenROAD flow on sky130hd (gate level)
* GENERATED, do not edit: written by flow/gl_spice.py (make flow, flow/ctrl_flow.sh)
* from the flow of 2026-12-25 on rtl/bq_ctrl.sv sha256 2237d047d22d (tree db27aa9): 6_final.v
*  (logic) and 6_final.def (decap cells)
* instances of the kit's sky130_fd_sc_hd cells, pins in the kit's cell SPICE order;
* VGND and VNB on VSS, VPWR and VPB on VDD; an open output pin has a node nc_* of its own
* 248 logic cells, 0 decap cells; left out, as they have no devices: 136 sky130_fd_sc_hd__fill_1,
*  122 sky130_fd_sc_hd__fill_2, 104 sky130_fd_sc_hd__fill_4, 326 sky130_fd_sc_hd__fill_8,
*  99 sky130_fd_sc_hd__tapvpwrvgnd_1
* cells used: a2111oi_4 1, a21oi_1 4, a221o_1 1, a22o_1 6, a22oi_1 9, a22oi_2 3, a311oi_4 1,
*  a32o_1 1, and2_1 3, and3_1 6, buf_4 9, clkbuf_4 5, clkdlybuf4s15_1 20, clkinv_1 1, conb_1 1,
*  dfrtp_1 53, dfrtp_4 1, dfstp_1 2, ha_1 13, inv_1 3, mux2_2 15, mux2i_1 2, nand2_1 19,
*  nand2b_1 2, nand3_1 9, nand3b_1 2, nand4_1 2, nor2_1 13, nor2_4 1, nor3_2 2, nor3b_1 1,
*  o21ai_0 5, o22a_1 1, o22ai_1 1, o22ai_2 1, o2bb2ai_1 12, o31ai_4 1, or2_2 1, or3_1 2, or3b_1 1,
*  or4_1 1, or4_4 1, xor2_1 10
.subckt bq_ctrl VDD VSS CLK RST_N START MODE BS COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BUSY LOOP_RST
xBUSY__DFFE_PN0P_ clknet_2_2__leaf_CLK _025_ net36 VSS VSS VDD VDD net5 sky130_fd_sc_hd__dfrtp_1
xCOUNT_0__DFFE_PN0P_ clknet_2_1__leaf_CLK _054_ net36 VSS VSS VDD VDD net6 sky130_fd_sc_hd__dfrtp_1
xCOUNT_10__DFFE_PN0P_ clknet_2_3__leaf_CLK _060_ rst_n_s VSS VSS VDD VDD net7 sky130_fd_sc_hd__dfrtp_1
xCOUNT_11__DFFE_PN0P_ clknet_2_2__leaf_CLK _055_ rst_n_s VSS VSS VDD VDD net8 sky130_fd_sc_hd__dfrtp_1
xCOUNT_12__DFFE_PN0P_ clknet_2_3__leaf_CLK _023_ rst_n_s VSS VSS VDD VDD net9 sky130_fd_sc_hd__dfrtp_1
xCOUNT_1__DFFE_PN0P_ clknet_2_1__leaf_CLK _053_ net36 VSS VSS VDD VDD net10 sky130_fd_sc_hd__dfrtp_1
xCOUNT_2__DFFE_PN0P_ clknet_2_1__leaf_CLK _052_ rst_n_s VSS VSS VDD VDD net11 sky130_fd_sc_hd__dfrtp_1
xCOUNT_3__DFFE_PN0P_ clknet_2_1__leaf_CLK _051_ rst_n_s VSS VSS VDD VDD net12 sky130_fd_sc_hd__dfrtp_1
xCOUNT_4__DFFE_PN0P_ clknet_2_1__leaf_CLK _050_ rst_n_s VSS VSS VDD VDD net13 sky130_fd_sc_hd__dfrtp_1
xCOUNT_5__DFFE_PN0P_ clknet_2_1__leaf_CLK _049_ rst_n_s VSS VSS VDD VDD net14 sky130_fd_sc_hd__dfrtp_1
xCOUNT_6__DFFE_PN0P_ clknet_2_3__leaf_CLK _048_ rst_n_s VSS VSS VDD VDD net15 sky130_fd_sc_hd__dfrtp_1
xCOUNT_7__DFFE_PN0P_ clknet_2_3__leaf_CLK _035_ rst_n_s VSS VSS VDD VDD net16 sky130_fd_sc_hd__dfrtp_1
xCOUNT_8__DFFE_PN0P_ clknet_2_3__leaf_CLK _034_ rst_n_s VSS VSS VDD VDD net17 sky130_fd_sc_hd__dfrtp_1
xCOUNT_9__DFFE_PN0P_ clknet_2_3__leaf_CLK _061_ rst_n_s VSS VSS VDD VDD net18 sky130_fd_sc_hd__dfrtp_1
xDONE__DFFE_PN0P_ clknet_2_2__leaf_CLK _024_ rst_n_s VSS VSS VDD VDD net19 sky130_fd_sc_hd__dfrtp_1
xLOOP_RST__DFF_NN1_ net37 _000_ rst_n_s VSS VSS VDD VDD net20 sky130_fd_sc_hd__dfstp_1
x_179_ k_3 k_4 k_5 VSS VSS VDD VDD _068_ sky130_fd_sc_hd__and3_1
x_180_ k_1 k_0 k_2 VSS VSS VDD VDD _069_ sky130_fd_sc_hd__and3_1
x_181_ k_6 _068_ _069_ VSS VSS VDD VDD _070_ sky130_fd_sc_hd__and3_1
x_182_ k_7 _070_ VSS VSS VDD VDD _009_ sky130_fd_sc_hd__and2_1
x_183_ mode_q k_12 k_8 VSS VSS VDD VDD _071_ sky130_fd_sc_hd__or3b_1
x_184_ k_8 mode_q k_12 VSS VSS VDD VDD _072_ sky130_fd_sc_hd__nand3b_1
x_185_ _071_ _072_ VSS VSS VDD VDD _073_ sky130_fd_sc_hd__and2_1
x_187_ k_1 k_0 k_2 VSS VSS VDD VDD _075_ sky130_fd_sc_hd__or3_1
x_188_ k_7 k_9 k_10 k_11 VSS VSS VDD VDD _076_ sky130_fd_sc_hd__or4_4
x_189_ k_3 k_4 k_5 k_6 VSS VSS VDD VDD _077_ sky130_fd_sc_hd__or4_1
x_190_ _075_ _076_ _077_ VSS VSS VDD VDD _078_ sky130_fd_sc_hd__nor3_2
x_191_ net35 _078_ VSS VSS VDD VDD _079_ sky130_fd_sc_hd__nand2_1
x_192_ start_d start_s VSS VSS VDD VDD _080_ sky130_fd_sc_hd__nand2b_1
x_193_ state_0 _080_ VSS VSS VDD VDD _081_ sky130_fd_sc_hd__nand2_1
x_194_ _073_ _079_ _081_ VSS VSS VDD VDD _001_ sky130_fd_sc_hd__o21ai_0
x_195_ wait_cnt_1 wait_cnt_0 wait_cnt_2 VSS VSS VDD VDD _082_ sky130_fd_sc_hd__nand3_1
x_197_ wait_cnt_3 state_2 wait_cnt_4 VSS VSS VDD VDD _084_ sky130_fd_sc_hd__nand3_1
x_198_ _071_ _072_ _075_ _076_ _077_ VSS VSS VDD VDD _085_ sky130_fd_sc_hd__a2111oi_4
x_200_ state_1 VSS VSS VDD VDD _087_ sky130_fd_sc_hd__clkinv_1
x_202_ _082_ _084_ net33 net34 VSS VSS VDD VDD _002_ sky130_fd_sc_hd__o22ai_1
x_203_ wait_cnt_1 wait_cnt_0 wait_cnt_2 VSS VSS VDD VDD _089_ sky130_fd_sc_hd__and3_1
x_204_ wait_cnt_3 wait_cnt_4 _089_ VSS VSS VDD VDD _090_ sky130_fd_sc_hd__nand3_1
x_205_ state_2 _090_ VSS VSS VDD VDD _091_ sky130_fd_sc_hd__nand2_1
x_206_ start_d state_0 start_s VSS VSS VDD VDD _092_ sky130_fd_sc_hd__nand3b_1
x_207_ _091_ _092_ VSS VSS VDD VDD _003_ sky130_fd_sc_hd__nand2_1
x_208_ state_2 state_0 VSS VSS VDD VDD _000_ sky130_fd_sc_hd__or2_2
x_209_ net35 _082_ _084_ VSS VSS VDD VDD _093_ sky130_fd_sc_hd__nor3_2
x_210_ _087_ state_2 _082_ _084_ VSS VSS VDD VDD _094_ sky130_fd_sc_hd__o22ai_2
x_212_ k_3 k_4 _069_ net31 VSS VSS VDD VDD _096_ sky130_fd_sc_hd__nand4_1
x_213_ k_5 _096_ VSS VSS VDD VDD _097_ sky130_fd_sc_hd__xor2_1
x_214_ net32 _097_ VSS VSS VDD VDD _021_ sky130_fd_sc_hd__nor2_1
x_215_ k_3 _069_ net31 VSS VSS VDD VDD _098_ sky130_fd_sc_hd__nand3_1
x_216_ k_4 _098_ VSS VSS VDD VDD _099_ sky130_fd_sc_hd__xor2_1
x_217_ net32 _099_ VSS VSS VDD VDD _022_ sky130_fd_sc_hd__nor2_1
x_218_ ones_12 _012_ VSS VSS VDD VDD _100_ sky130_fd_sc_hd__xor2_1
x_219_ _073_ _079_ VSS VSS VDD VDD _101_ sky130_fd_sc_hd__nor2_4
x_221_ net9 _100_ net29 VSS VSS VDD VDD _023_ sky130_fd_sc_hd__mux2_2
x_222_ _081_ net33 net19 VSS VSS VDD VDD _103_ sky130_fd_sc_hd__a21oi_1
x_223_ net19 _092_ net35 VSS VSS VDD VDD _104_ sky130_fd_sc_hd__a21oi_1
x_224_ _103_ _104_ VSS VSS VDD VDD _024_ sky130_fd_sc_hd__nor2_1
x_225_ net5 VSS VSS VDD VDD _105_ sky130_fd_sc_hd__inv_1
x_226_ _081_ net33 _105_ VSS VSS VDD VDD _106_ sky130_fd_sc_hd__a21oi_1
x_227_ net34 _106_ VSS VSS VDD VDD _107_ sky130_fd_sc_hd__nor2_1
x_228_ _105_ _092_ _107_ VSS VSS VDD VDD _025_ sky130_fd_sc_hd__a21oi_1
x_229_ net2 mode_q _092_ VSS VSS VDD VDD _026_ sky130_fd_sc_hd__mux2_2
x_230_ state_0 _080_ VSS VSS VDD VDD _108_ sky130_fd_sc_hd__and2_1
x_231_ wait_cnt_4 _108_ VSS VSS VDD VDD _109_ sky130_fd_sc_hd__nor2_1
x_232_ wait_cnt_3 _089_ VSS VSS VDD VDD _110_ sky130_fd_sc_hd__nand2_1
x_233_ _109_ wait_cnt_4 _110_ VSS VSS VDD VDD _111_ sky130_fd_sc_hd__mux2_2
x_234_ _081_ _000_ VSS VSS VDD VDD _112_ sky130_fd_sc_hd__nand2_1
x_235_ state_2 _111_ _112_ wait_cnt_4 VSS VSS VDD VDD _027_ sky130_fd_sc_hd__a22o_1
x_236_ k_9 k_10 k_11 VSS VSS VDD VDD _113_ sky130_fd_sc_hd__and3_1
x_237_ _010_ net31 _113_ VSS VSS VDD VDD _114_ sky130_fd_sc_hd__nand3_1
x_238_ k_12 _114_ VSS VSS VDD VDD _115_ sky130_fd_sc_hd__xor2_1
x_239_ net32 _115_ VSS VSS VDD VDD _028_ sky130_fd_sc_hd__nor2_1
x_240_ k_8 k_12 _079_ net31 VSS VSS VDD VDD _116_ sky130_fd_sc_hd__o31ai_4
x_241_ k_8 k_12 VSS VSS VDD VDD _117_ sky130_fd_sc_hd__nor2_1
x_242_ net34 state_2 _082_ _084_ VSS VSS VDD VDD _118_ sky130_fd_sc_hd__o22a_1
x_243_ net35 _078_ _117_ _118_ _085_ VSS VSS VDD VDD _119_ sky130_fd_sc_hd__a311oi_4
x_244_ net34 ones_12 _012_ VSS VSS VDD VDD _120_ sky130_fd_sc_hd__nor3b_1
x_245_ net33 _012_ VSS VSS VDD VDD _121_ sky130_fd_sc_hd__nand2b_1
x_246_ net35 ones_12 _121_ VSS VSS VDD VDD _122_ sky130_fd_sc_hd__and3_1
x_247_ ones_12 net28 net30 _120_ _122_ VSS VSS VDD VDD _029_ sky130_fd_sc_hd__a221o_1
x_248_ _069_ net31 VSS VSS VDD VDD _123_ sky130_fd_sc_hd__nand2_1
x_249_ k_3 _123_ VSS VSS VDD VDD _124_ sky130_fd_sc_hd__xor2_1
x_250_ net32 _124_ VSS VSS VDD VDD _030_ sky130_fd_sc_hd__nor2_1
x_251_ k_1 k_0 net31 VSS VSS VDD VDD _125_ sky130_fd_sc_hd__nand3_1
x_252_ k_2 _125_ VSS VSS VDD VDD _126_ sky130_fd_sc_hd__xor2_1
x_253_ net32 _126_ VSS VSS VDD VDD _031_ sky130_fd_sc_hd__nor2_1
x_254_ k_0 net31 VSS VSS VDD VDD _127_ sky130_fd_sc_hd__nand2_1
x_255_ _127_ k_0 k_1 VSS VSS VDD VDD _128_ sky130_fd_sc_hd__mux2i_1
x_256_ k_1 _118_ _128_ net35 VSS VSS VDD VDD _032_ sky130_fd_sc_hd__a22o_1
x_257_ net35 _091_ VSS VSS VDD VDD _129_ sky130_fd_sc_hd__nand2_1
x_258_ k_0 _118_ VSS VSS VDD VDD _130_ sky130_fd_sc_hd__nand2_1
x_259_ k_0 _129_ _130_ VSS VSS VDD VDD _033_ sky130_fd_sc_hd__o21ai_0
x_260_ net17 _005_ net29 VSS VSS VDD VDD _034_ sky130_fd_sc_hd__mux2_2
x_261_ net16 _006_ net29 VSS VSS VDD VDD _035_ sky130_fd_sc_hd__mux2_2
x_264_ ones_11 net33 net30 _013_ VSS VSS VDD VDD _133_ sky130_fd_sc_hd__a22oi_2
x_265_ ones_11 net28 _133_ net34 VSS VSS VDD VDD _036_ sky130_fd_sc_hd__o2bb2ai_1
x_266_ ones_10 net33 net30 _014_ VSS VSS VDD VDD _134_ sky130_fd_sc_hd__a22oi_1
x_267_ ones_10 net28 _134_ net34 VSS VSS VDD VDD _037_ sky130_fd_sc_hd__o2bb2ai_1
x_268_ ones_9 net33 net30 _007_ VSS VSS VDD VDD _135_ sky130_fd_sc_hd__a22oi_1
x_269_ ones_9 net28 _135_ net34 VSS VSS VDD VDD _038_ sky130_fd_sc_hd__o2bb2ai_1
x_270_ ones_8 net33 net30 _005_ VSS VSS VDD VDD _136_ sky130_fd_sc_hd__a22oi_1
x_271_ ones_8 net28 _136_ net34 VSS VSS VDD VDD _039_ sky130_fd_sc_hd__o2bb2ai_1
x_272_ ones_7 net33 net30 _006_ VSS VSS VDD VDD _137_ sky130_fd_sc_hd__a22oi_1
x_273_ ones_7 net28 _137_ net34 VSS VSS VDD VDD _040_ sky130_fd_sc_hd__o2bb2ai_1
x_274_ ones_6 net33 net30 _008_ VSS VSS VDD VDD _138_ sky130_fd_sc_hd__a22oi_1
x_275_ ones_6 net28 _138_ net34 VSS VSS VDD VDD _041_ sky130_fd_sc_hd__o2bb2ai_1
x_276_ ones_5 net33 net30 _015_ VSS VSS VDD VDD _139_ sky130_fd_sc_hd__a22oi_2
x_277_ ones_5 net28 _139_ net34 VSS VSS VDD VDD _042_ sky130_fd_sc_hd__o2bb2ai_1
x_278_ ones_4 net33 net30 _016_ VSS VSS VDD VDD _140_ sky130_fd_sc_hd__a22oi_2
x_279_ ones_4 net28 _140_ net34 VSS VSS VDD VDD _043_ sky130_fd_sc_hd__o2bb2ai_1
x_280_ ones_3 net33 net30 _017_ VSS VSS VDD VDD _141_ sky130_fd_sc_hd__a22oi_1
x_281_ ones_3 net28 _141_ net34 VSS VSS VDD VDD _044_ sky130_fd_sc_hd__o2bb2ai_1
x_282_ ones_2 net33 net30 _018_ VSS VSS VDD VDD _142_ sky130_fd_sc_hd__a22oi_1
x_283_ ones_2 net28 _142_ net34 VSS VSS VDD VDD _045_ sky130_fd_sc_hd__o2bb2ai_1
x_284_ ones_1 net33 net30 _004_ VSS VSS VDD VDD _143_ sky130_fd_sc_hd__a22oi_1
x_285_ ones_1 net28 _143_ net34 VSS VSS VDD VDD _046_ sky130_fd_sc_hd__o2bb2ai_1
x_286_ ones_0 net33 net30 _019_ VSS VSS VDD VDD _144_ sky130_fd_sc_hd__a22oi_1
x_287_ ones_0 net28 _144_ net34 VSS VSS VDD VDD _047_ sky130_fd_sc_hd__o2bb2ai_1
x_288_ net15 _008_ net29 VSS VSS VDD VDD _048_ sky130_fd_sc_hd__mux2_2
x_289_ net14 _015_ net29 VSS VSS VDD VDD _049_ sky130_fd_sc_hd__mux2_2
x_290_ net13 _016_ net29 VSS VSS VDD VDD _050_ sky130_fd_sc_hd__mux2_2
x_291_ net12 _017_ net29 VSS VSS VDD VDD _051_ sky130_fd_sc_hd__mux2_2
x_292_ net11 _018_ net29 VSS VSS VDD VDD _052_ sky130_fd_sc_hd__mux2_2
x_293_ net10 _004_ net29 VSS VSS VDD VDD _053_ sky130_fd_sc_hd__mux2_2
x_294_ net6 _019_ net29 VSS VSS VDD VDD _054_ sky130_fd_sc_hd__mux2_2
x_295__38 clknet_2_2__leaf_CLK VSS VSS VDD VDD net37 sky130_fd_sc_hd__inv_1
x_296_ net8 _013_ net29 VSS VSS VDD VDD _055_ sky130_fd_sc_hd__mux2_2
x_297_ _081_ _089_ VSS VSS VDD VDD _145_ sky130_fd_sc_hd__nand2_1
x_298_ wait_cnt_3 _082_ VSS VSS VDD VDD _146_ sky130_fd_sc_hd__nand2_1
x_299_ wait_cnt_3 _145_ _146_ VSS VSS VDD VDD _147_ sky130_fd_sc_hd__o21ai_0
x_300_ wait_cnt_3 _112_ _147_ state_2 VSS VSS VDD VDD _056_ sky130_fd_sc_hd__a22o_1
x_301_ wait_cnt_1 wait_cnt_0 VSS VSS VDD VDD _148_ sky130_fd_sc_hd__nand2_1
x_302_ wait_cnt_2 _108_ _148_ VSS VSS VDD VDD _149_ sky130_fd_sc_hd__or3_1
x_303_ wait_cnt_2 _148_ VSS VSS VDD VDD _150_ sky130_fd_sc_hd__nand2_1
x_304_ _149_ _150_ VSS VSS VDD VDD _151_ sky130_fd_sc_hd__nand2_1
x_305_ wait_cnt_2 _112_ _151_ state_2 VSS VSS VDD VDD _057_ sky130_fd_sc_hd__a22o_1
x_306_ wait_cnt_0 _081_ VSS VSS VDD VDD _152_ sky130_fd_sc_hd__nand2_1
x_307_ _152_ wait_cnt_0 wait_cnt_1 VSS VSS VDD VDD _153_ sky130_fd_sc_hd__mux2i_1
x_308_ wait_cnt_1 _112_ _153_ state_2 VSS VSS VDD VDD _058_ sky130_fd_sc_hd__a22o_1
x_309_ state_2 _081_ VSS VSS VDD VDD _154_ sky130_fd_sc_hd__nand2_1
x_310_ wait_cnt_0 _112_ VSS VSS VDD VDD _155_ sky130_fd_sc_hd__nand2_1
x_311_ wait_cnt_0 _154_ _155_ VSS VSS VDD VDD _059_ sky130_fd_sc_hd__o21ai_0
x_312_ net7 _014_ net29 VSS VSS VDD VDD _060_ sky130_fd_sc_hd__mux2_2
x_313_ net18 _007_ net29 VSS VSS VDD VDD _061_ sky130_fd_sc_hd__mux2_2
x_314_ k_9 _010_ k_10 net31 VSS VSS VDD VDD _156_ sky130_fd_sc_hd__nand4_1
x_315_ k_11 _156_ VSS VSS VDD VDD _157_ sky130_fd_sc_hd__xor2_1
x_316_ net32 _157_ VSS VSS VDD VDD _062_ sky130_fd_sc_hd__nor2_1
x_317_ k_9 _010_ net31 VSS VSS VDD VDD _158_ sky130_fd_sc_hd__nand3_1
x_318_ k_10 _158_ VSS VSS VDD VDD _159_ sky130_fd_sc_hd__xor2_1
x_319_ net32 _159_ VSS VSS VDD VDD _063_ sky130_fd_sc_hd__nor2_1
x_320_ _010_ net31 VSS VSS VDD VDD _160_ sky130_fd_sc_hd__nand2_1
x_321_ k_9 _160_ VSS VSS VDD VDD _161_ sky130_fd_sc_hd__xor2_1
x_322_ net32 _161_ VSS VSS VDD VDD _064_ sky130_fd_sc_hd__nor2_1
x_323_ net35 _011_ _091_ _118_ k_8 VSS VSS VDD VDD _065_ sky130_fd_sc_hd__a32o_1
x_324_ k_7 VSS VSS VDD VDD _162_ sky130_fd_sc_hd__inv_1
x_325_ _162_ _070_ net31 VSS VSS VDD VDD _163_ sky130_fd_sc_hd__nand3_1
x_326_ _162_ _070_ _163_ VSS VSS VDD VDD _164_ sky130_fd_sc_hd__o21ai_0
x_327_ k_7 _118_ _164_ net35 VSS VSS VDD VDD _066_ sky130_fd_sc_hd__a22o_1
x_328_ _068_ _069_ net31 VSS VSS VDD VDD _165_ sky130_fd_sc_hd__nand3_1
x_329_ k_6 _165_ VSS VSS VDD VDD _166_ sky130_fd_sc_hd__xor2_1
x_330_ net32 _166_ VSS VSS VDD VDD _067_ sky130_fd_sc_hd__nor2_1
x_331_ ones_1 _167_ VSS VSS VDD VDD _168_ _004_ sky130_fd_sc_hd__ha_1
x_332_ ones_8 _169_ VSS VSS VDD VDD _170_ _005_ sky130_fd_sc_hd__ha_1
x_333_ ones_7 _171_ VSS VSS VDD VDD _169_ _006_ sky130_fd_sc_hd__ha_1
x_334_ ones_9 _170_ VSS VSS VDD VDD _172_ _007_ sky130_fd_sc_hd__ha_1
x_335_ ones_6 _173_ VSS VSS VDD VDD _171_ _008_ sky130_fd_sc_hd__ha_1
x_336_ k_8 _009_ VSS VSS VDD VDD _010_ _011_ sky130_fd_sc_hd__ha_1
x_337_ ones_11 _174_ VSS VSS VDD VDD _012_ _013_ sky130_fd_sc_hd__ha_1
x_338_ ones_10 _172_ VSS VSS VDD VDD _174_ _014_ sky130_fd_sc_hd__ha_1
x_339_ ones_5 _175_ VSS VSS VDD VDD _173_ _015_ sky130_fd_sc_hd__ha_1
x_340_ ones_4 _176_ VSS VSS VDD VDD _175_ _016_ sky130_fd_sc_hd__ha_1
x_341_ ones_3 _177_ VSS VSS VDD VDD _176_ _017_ sky130_fd_sc_hd__ha_1
x_342_ ones_2 _168_ VSS VSS VDD VDD _177_ _018_ sky130_fd_sc_hd__ha_1
x_343_ net1 ones_0 VSS VSS VDD VDD _167_ _019_ sky130_fd_sc_hd__ha_1
xclkbuf_0_CLK CLK VSS VSS VDD VDD clknet_0_CLK sky130_fd_sc_hd__clkbuf_4
xclkbuf_2_0__f_CLK clknet_0_CLK VSS VSS VDD VDD clknet_2_0__leaf_CLK sky130_fd_sc_hd__clkbuf_4
xclkbuf_2_1__f_CLK clknet_0_CLK VSS VSS VDD VDD clknet_2_1__leaf_CLK sky130_fd_sc_hd__clkbuf_4
xclkbuf_2_2__f_CLK clknet_0_CLK VSS VSS VDD VDD clknet_2_2__leaf_CLK sky130_fd_sc_hd__clkbuf_4
xclkbuf_2_3__f_CLK clknet_0_CLK VSS VSS VDD VDD clknet_2_3__leaf_CLK sky130_fd_sc_hd__clkbuf_4
xinput2 BS VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s15_1
xinput3 MODE VSS VSS VDD VDD net2 sky130_fd_sc_hd__clkdlybuf4s15_1
xinput4 RST_N VSS VSS VDD VDD net3 sky130_fd_sc_hd__clkdlybuf4s15_1
xinput5 START VSS VSS VDD VDD net4 sky130_fd_sc_hd__clkdlybuf4s15_1
xk_0__DFFE_PN0P_ clknet_2_0__leaf_CLK _033_ net36 VSS VSS VDD VDD k_0 sky130_fd_sc_hd__dfrtp_1
xk_10__DFFE_PN0P_ clknet_2_0__leaf_CLK _063_ net36 VSS VSS VDD VDD k_10 sky130_fd_sc_hd__dfrtp_1
xk_11__DFFE_PN0P_ clknet_2_0__leaf_CLK _062_ net36 VSS VSS VDD VDD k_11 sky130_fd_sc_hd__dfrtp_1
xk_12__DFFE_PN0P_ clknet_2_0__leaf_CLK _028_ net36 VSS VSS VDD VDD k_12 sky130_fd_sc_hd__dfrtp_1
xk_1__DFFE_PN0P_ clknet_2_1__leaf_CLK _032_ net36 VSS VSS VDD VDD k_1 sky130_fd_sc_hd__dfrtp_1
xk_2__DFFE_PN0P_ clknet_2_0__leaf_CLK _031_ net36 VSS VSS VDD VDD k_2 sky130_fd_sc_hd__dfrtp_1
xk_3__DFFE_PN0P_ clknet_2_0__leaf_CLK _030_ net36 VSS VSS VDD VDD k_3 sky130_fd_sc_hd__dfrtp_1
xk_4__DFFE_PN0P_ clknet_2_0__leaf_CLK _022_ net36 VSS VSS VDD VDD k_4 sky130_fd_sc_hd__dfrtp_1
xk_5__DFFE_PN0P_ clknet_2_0__leaf_CLK _021_ net36 VSS VSS VDD VDD k_5 sky130_fd_sc_hd__dfrtp_1
xk_6__DFFE_PN0P_ clknet_2_0__leaf_CLK _067_ net36 VSS VSS VDD VDD k_6 sky130_fd_sc_hd__dfrtp_1
xk_7__DFFE_PN0P_ clknet_2_0__leaf_CLK _066_ net36 VSS VSS VDD VDD k_7 sky130_fd_sc_hd__dfrtp_1
xk_8__DFFE_PN0P_ clknet_2_0__leaf_CLK _065_ net36 VSS VSS VDD VDD k_8 sky130_fd_sc_hd__dfrtp_1
xk_9__DFFE_PN0P_ clknet_2_0__leaf_CLK _064_ net36 VSS VSS VDD VDD k_9 sky130_fd_sc_hd__dfrtp_1
xmode_q__DFFE_PN0P_ clknet_2_0__leaf_CLK _026_ net36 VSS VSS VDD VDD mode_q sky130_fd_sc_hd__dfrtp_1
xones_0__DFFE_PN0P_ clknet_2_1__leaf_CLK _047_ net36 VSS VSS VDD VDD ones_0 sky130_fd_sc_hd__dfrtp_1
xones_10__DFFE_PN0P_ clknet_2_3__leaf_CLK _037_ rst_n_s VSS VSS VDD VDD ones_10 sky130_fd_sc_hd__dfrtp_1
xones_11__DFFE_PN0P_ clknet_2_3__leaf_CLK _036_ rst_n_s VSS VSS VDD VDD ones_11 sky130_fd_sc_hd__dfrtp_1
xones_12__DFFE_PN0P_ clknet_2_3__leaf_CLK _029_ rst_n_s VSS VSS VDD VDD ones_12 sky130_fd_sc_hd__dfrtp_1
xones_1__DFFE_PN0P_ clknet_2_1__leaf_CLK _046_ net36 VSS VSS VDD VDD ones_1 sky130_fd_sc_hd__dfrtp_1
xones_2__DFFE_PN0P_ clknet_2_1__leaf_CLK _045_ rst_n_s VSS VSS VDD VDD ones_2 sky130_fd_sc_hd__dfrtp_1
xones_3__DFFE_PN0P_ clknet_2_1__leaf_CLK _044_ rst_n_s VSS VSS VDD VDD ones_3 sky130_fd_sc_hd__dfrtp_1
xones_4__DFFE_PN0P_ clknet_2_1__leaf_CLK _043_ rst_n_s VSS VSS VDD VDD ones_4 sky130_fd_sc_hd__dfrtp_1
xones_5__DFFE_PN0P_ clknet_2_1__leaf_CLK _042_ rst_n_s VSS VSS VDD VDD ones_5 sky130_fd_sc_hd__dfrtp_1
xones_6__DFFE_PN0P_ clknet_2_1__leaf_CLK _041_ rst_n_s VSS VSS VDD VDD ones_6 sky130_fd_sc_hd__dfrtp_1
xones_7__DFFE_PN0P_ clknet_2_3__leaf_CLK _040_ rst_n_s VSS VSS VDD VDD ones_7 sky130_fd_sc_hd__dfrtp_1
xones_8__DFFE_PN0P_ clknet_2_3__leaf_CLK _039_ rst_n_s VSS VSS VDD VDD ones_8 sky130_fd_sc_hd__dfrtp_1
xones_9__DFFE_PN0P_ clknet_2_3__leaf_CLK _038_ rst_n_s VSS VSS VDD VDD ones_9 sky130_fd_sc_hd__dfrtp_1
xoutput10 net9 VSS VSS VDD VDD COUNT12 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput11 net10 VSS VSS VDD VDD COUNT1 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput12 net11 VSS VSS VDD VDD COUNT2 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput13 net12 VSS VSS VDD VDD COUNT3 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput14 net13 VSS VSS VDD VDD COUNT4 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput15 net14 VSS VSS VDD VDD COUNT5 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput16 net15 VSS VSS VDD VDD COUNT6 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput17 net16 VSS VSS VDD VDD COUNT7 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput18 net17 VSS VSS VDD VDD COUNT8 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput19 net18 VSS VSS VDD VDD COUNT9 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput20 net19 VSS VSS VDD VDD DONE sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput21 net20 VSS VSS VDD VDD LOOP_RST sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput6 net5 VSS VSS VDD VDD BUSY sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput7 net6 VSS VSS VDD VDD COUNT0 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput8 net7 VSS VSS VDD VDD COUNT10 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput9 net8 VSS VSS VDD VDD COUNT11 sky130_fd_sc_hd__clkdlybuf4s15_1
xplace29 _116_ VSS VSS VDD VDD net28 sky130_fd_sc_hd__buf_4
xplace30 _101_ VSS VSS VDD VDD net29 sky130_fd_sc_hd__buf_4
xplace31 _119_ VSS VSS VDD VDD net30 sky130_fd_sc_hd__buf_4
xplace32 _094_ VSS VSS VDD VDD net31 sky130_fd_sc_hd__buf_4
xplace33 _093_ VSS VSS VDD VDD net32 sky130_fd_sc_hd__buf_4
xplace34 _085_ VSS VSS VDD VDD net33 sky130_fd_sc_hd__buf_4
xplace35 _087_ VSS VSS VDD VDD net34 sky130_fd_sc_hd__buf_4
xplace36 state_1 VSS VSS VDD VDD net35 sky130_fd_sc_hd__buf_4
xplace37 rst_n_s VSS VSS VDD VDD net36 sky130_fd_sc_hd__buf_4
xrst_n_s__DFF_PN0_ clknet_2_1__leaf_CLK rst_q1 net3 VSS VSS VDD VDD rst_n_s sky130_fd_sc_hd__dfrtp_4
xrst_q1__DFF_PN0_ clknet_2_1__leaf_CLK net net3 VSS VSS VDD VDD rst_q1 sky130_fd_sc_hd__dfrtp_1
xrst_q1__DFF_PN0__1 VSS VSS VDD VDD net nc__rst_q1__DFF_PN0__1_LO sky130_fd_sc_hd__conb_1
xstart_d__DFF_PN0_ clknet_2_2__leaf_CLK start_s net36 VSS VSS VDD VDD start_d sky130_fd_sc_hd__dfrtp_1
xstart_q1__DFF_PN0_ clknet_2_0__leaf_CLK net4 net36 VSS VSS VDD VDD start_q1 sky130_fd_sc_hd__dfrtp_1
xstart_s__DFF_PN0_ clknet_2_2__leaf_CLK start_q1 net36 VSS VSS VDD VDD start_s sky130_fd_sc_hd__dfrtp_1
xstate_0__DFF_PN1_ clknet_2_2__leaf_CLK _001_ net36 VSS VSS VDD VDD state_0 sky130_fd_sc_hd__dfstp_1
xstate_1__DFF_PN0_ clknet_2_2__leaf_CLK _002_ net36 VSS VSS VDD VDD state_1 sky130_fd_sc_hd__dfrtp_1
xstate_2__DFF_PN0_ clknet_2_2__leaf_CLK _003_ net36 VSS VSS VDD VDD state_2 sky130_fd_sc_hd__dfrtp_1
xwait_cnt_0__DFFE_PN0P_ clknet_2_2__leaf_CLK _059_ net36 VSS VSS VDD VDD wait_cnt_0 sky130_fd_sc_hd__dfrtp_1
xwait_cnt_1__DFFE_PN0P_ clknet_2_2__leaf_CLK _058_ net36 VSS VSS VDD VDD wait_cnt_1 sky130_fd_sc_hd__dfrtp_1
xwait_cnt_2__DFFE_PN0P_ clknet_2_2__leaf_CLK _057_ rst_n_s VSS VSS VDD VDD wait_cnt_2 sky130_fd_sc_hd__dfrtp_1
xwait_cnt_3__DFFE_PN0P_ clknet_2_2__leaf_CLK _056_ rst_n_s VSS VSS VDD VDD wait_cnt_3 sky130_fd_sc_hd__dfrtp_1
xwait_cnt_4__DFFE_PN0P_ clknet_2_2__leaf_CLK _027_ net36 VSS VSS VDD VDD wait_cnt_4 sky130_fd_sc_hd__dfrtp_1
.ends bq_ctrl
