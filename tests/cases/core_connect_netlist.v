// ============================================================================
// core_connect_netlist.v    three-stage core at fan-out 2 and 3
// ============================================================================

/* Wired as the core's chains and AOI21 test are, with 3 stages and
   fan-outs 2 and 3 in place of 20 stages and fan-outs 4 and 8;
   a ; inside this comment. */

module oscchain_core (aoi21_a1,
    aoi21_a1_n,
    aoi21_a2,
    aoi21_a2_n,
    aoi21_b1,
    aoi21_b1_n,
    aoi21_y,
    aoi21_y_n,
    clk_footed,
    d_footed,
    d_footed_n,
    d_footless,
    d_footless_n,
    d_static,
    footed_fo2_y,
    footed_fo2_y_n,
    footed_fo3_y,
    footed_fo3_y_n,
    footless_fo2_y,
    footless_fo2_y_n,
    footless_fo3_y,
    footless_fo3_y_n,
    p_footless,
    static_fo2_y,
    static_fo3_y);
 input aoi21_a1;
 input aoi21_a1_n;
 input aoi21_a2;
 input aoi21_a2_n;
 input aoi21_b1;
 input aoi21_b1_n;
 output aoi21_y;
 output aoi21_y_n;
 input clk_footed;
 input d_footed;
 input d_footed_n;
 input d_footless;
 input d_footless_n;
 input d_static;
 output footed_fo2_y;
 output footed_fo2_y_n;
 output footed_fo3_y;
 output footed_fo3_y_n;
 output footless_fo2_y;
 output footless_fo2_y_n;
 output footless_fo3_y;
 output footless_fo3_y_n;
 input p_footless;
 output static_fo2_y;
 output static_fo3_y;

 wire VDD;
 wire VSS;
 wire footless_p_root_x;
 wire footless_p_branch01_x;
 wire footless_p_branch02_x;
 wire footed_clk_root_x;
 wire \static_fo3_y01[0] ;
 wire static_fo2_y03;

 // P tree
 sg13g2_buf_16 footless_p_root (.A(p_footless), .X(footless_p_root_x));
 sg13g2_buf_8 footless_p_branch01 (.A(footless_p_root_x), .X(footless_p_branch01_x));
 sg13g2_buf_8 footless_p_branch02 (.A(footless_p_root_x), .X(footless_p_branch02_x));
 sg13g2_buf_4 footless_fo2_pleaf_01 (.A(footless_p_branch01_x), .X(footless_fo2_p_01));
 sg13g2_buf_4 footless_fo2_pleaf_02 (.A(footless_p_branch01_x), .X(footless_fo2_p_02));
 sg13g2_buf_4 footless_fo2_pleaf_03 (.A(footless_p_branch01_x), .X(footless_fo2_p_03));
 sg13g2_buf_4 footless_fo3_pleaf_01 (.A(footless_p_branch01_x), .X(footless_fo3_p_01));
 sg13g2_buf_4 footless_fo3_pleaf_02 (.A(footless_p_branch01_x), .X(footless_fo3_p_02));
 sg13g2_buf_4 footless_fo3_pleaf_03 (.A(footless_p_branch02_x), .X(footless_fo3_p_03));
 sg13g2_buf_4 footless_fo3_pleaf_04 (.A(footless_p_branch02_x), .X(footless_fo3_p_04));
 sg13g2_buf_4 footless_fo3_pleaf_05 (.A(footless_p_branch02_x), .X(footless_fo3_p_05));
 sg13g2_buf_4 aoi21_pleaf_01 (.A(footless_p_branch02_x), .X(aoi21_p_01));

 // CLK tree, leaves straight on the root
 sg13g2_buf_16 footed_clk_root (.A(clk_footed), .X(footed_clk_root_x));
 sg13g2_buf_4 footed_fo2_clkleaf_01 (.A(footed_clk_root_x), .X(footed_fo2_clk_01));
 sg13g2_buf_4 footed_fo2_clkleaf_02 (.A(footed_clk_root_x), .X(footed_fo2_clk_02));
 sg13g2_buf_4 footed_fo3_clkleaf_01 (.A(footed_clk_root_x), .X(footed_fo3_clk_01));
 sg13g2_buf_4 footed_fo3_clkleaf_02 (.A(footed_clk_root_x), .X(footed_fo3_clk_02));

 // footless_fo2
 sg13g2_tiehi footless_fo2_tiehi01 (.L_HI(footless_fo2_side01_hi));
 sg13g2_tielo footless_fo2_tielo01 (.L_LO(footless_fo2_side01_lo));
 osc_separator_1 footless_fo2_sep_side01 (.A(footless_fo2_side01_hi), .A_N(footless_fo2_side01_lo), .P(footless_fo2_p_01), .X(footless_fo2_side01), .X_N(footless_fo2_side01_n));
 osc_separator_1 footless_fo2_sep_data (.A(d_footless), .A_N(d_footless_n), .P(footless_fo2_p_01), .X(footless_fo2_y00), .X_N(footless_fo2_y00_n));
 osc_footless_nand2_1 footless_fo2_stage01 (.A(footless_fo2_y00), .A_N(footless_fo2_y00_n), .B(footless_fo2_side01), .B_N(footless_fo2_side01_n), .P(footless_fo2_p_01), .Y(\footless_fo2_y01 ), .Y_N(footless_fo2_y01_n));
 osc_footless_nand2_1 footless_fo2_load01_1 (.A(footless_fo2_y01), .A_N(footless_fo2_y01_n), .B(footless_fo2_side01), .B_N(footless_fo2_side01_n), .P(footless_fo2_p_01), .Y(footless_fo2_load01_1_y), .Y_N(footless_fo2_load01_1_y_n));
 sg13g2_tiehi footless_fo2_tiehi02 (.L_HI(footless_fo2_side02_hi));
 sg13g2_tielo footless_fo2_tielo02 (.L_LO(footless_fo2_side02_lo));
 osc_separator_1 footless_fo2_sep_side02 (.A(footless_fo2_side02_hi), .A_N(footless_fo2_side02_lo), .P(footless_fo2_p_02), .X(footless_fo2_side02), .X_N(footless_fo2_side02_n));
 osc_footless_nand2_1 footless_fo2_stage02 (.A(\footless_fo2_y01 ), .A_N(footless_fo2_y01_n), .B(footless_fo2_side02), .B_N(footless_fo2_side02_n), .P(footless_fo2_p_02), .Y(footless_fo2_y02), .Y_N(footless_fo2_y02_n));
 osc_footless_nand2_1 footless_fo2_load02_1 (.A(footless_fo2_y02), .A_N(footless_fo2_y02_n), .B(footless_fo2_side02), .B_N(footless_fo2_side02_n), .P(footless_fo2_p_02), .Y(footless_fo2_load02_1_y), .Y_N(footless_fo2_load02_1_y_n));
 sg13g2_tiehi footless_fo2_tiehi03 (.L_HI(footless_fo2_side03_hi));
 sg13g2_tielo footless_fo2_tielo03 (.L_LO(footless_fo2_side03_lo));
 osc_separator_1 footless_fo2_sep_side03 (.A(footless_fo2_side03_hi), .A_N(footless_fo2_side03_lo), .P(footless_fo2_p_03), .X(footless_fo2_side03), .X_N(footless_fo2_side03_n));
 osc_footless_nand2_1 footless_fo2_stage03 (.A(footless_fo2_y02), .A_N(footless_fo2_y02_n), .B(footless_fo2_side03), .B_N(footless_fo2_side03_n), .P(footless_fo2_p_03), .Y(footless_fo2_y), .Y_N(footless_fo2_y_n));
 osc_footless_nand2_1 footless_fo2_load03_1 (.A(footless_fo2_y), .A_N(footless_fo2_y_n), .B(footless_fo2_side03), .B_N(footless_fo2_side03_n), .P(footless_fo2_p_03), .Y(footless_fo2_load03_1_y), .Y_N(footless_fo2_load03_1_y_n));

 // footless_fo3, the last separator with one gate
 sg13g2_tiehi footless_fo3_tiehi01 (.L_HI(footless_fo3_side01_hi));
 sg13g2_tielo footless_fo3_tielo01 (.L_LO(footless_fo3_side01_lo));
 osc_separator_1 footless_fo3_sep_side01 (.A(footless_fo3_side01_hi), .A_N(footless_fo3_side01_lo), .P(footless_fo3_p_01), .X(footless_fo3_side01), .X_N(footless_fo3_side01_n));
 osc_separator_1 footless_fo3_sep_data (.A(d_footless), .A_N(d_footless_n), .P(footless_fo3_p_01), .X(footless_fo3_y00), .X_N(footless_fo3_y00_n));
 osc_footless_nand2_1 footless_fo3_stage01 (.A(footless_fo3_y00), .A_N(footless_fo3_y00_n), .B(footless_fo3_side01), .B_N(footless_fo3_side01_n), .P(footless_fo3_p_01), .Y(footless_fo3_y01), .Y_N(footless_fo3_y01_n));
 osc_footless_nand2_1 footless_fo3_load01_1 (.A(footless_fo3_y01), .A_N(footless_fo3_y01_n), .B(footless_fo3_side01), .B_N(footless_fo3_side01_n), .P(footless_fo3_p_01), .Y(footless_fo3_load01_1_y), .Y_N(footless_fo3_load01_1_y_n));
 sg13g2_tiehi footless_fo3_tiehi02 (.L_HI(footless_fo3_side02_hi));
 sg13g2_tielo footless_fo3_tielo02 (.L_LO(footless_fo3_side02_lo));
 osc_separator_1 footless_fo3_sep_side02 (.A(footless_fo3_side02_hi), .A_N(footless_fo3_side02_lo), .P(footless_fo3_p_02), .X(footless_fo3_side02), .X_N(footless_fo3_side02_n));
 osc_footless_nand2_1 footless_fo3_load01_2 (.A(footless_fo3_y01), .A_N(footless_fo3_y01_n), .B(footless_fo3_side02), .B_N(footless_fo3_side02_n), .P(footless_fo3_p_02), .Y(footless_fo3_load01_2_y), .Y_N(footless_fo3_load01_2_y_n));
 osc_footless_nand2_1 footless_fo3_stage02 (.A(footless_fo3_y01), .A_N(footless_fo3_y01_n), .B(footless_fo3_side02), .B_N(footless_fo3_side02_n), .P(footless_fo3_p_02), .Y(footless_fo3_y02), .Y_N(footless_fo3_y02_n));
 sg13g2_tiehi footless_fo3_tiehi03 (.L_HI(footless_fo3_side03_hi));
 sg13g2_tielo footless_fo3_tielo03 (.L_LO(footless_fo3_side03_lo));
 osc_separator_1 footless_fo3_sep_side03 (.A(footless_fo3_side03_hi), .A_N(footless_fo3_side03_lo), .P(footless_fo3_p_03), .X(footless_fo3_side03), .X_N(footless_fo3_side03_n));
 osc_footless_nand2_1 footless_fo3_load02_1 (.A(footless_fo3_y02), .A_N(footless_fo3_y02_n), .B(footless_fo3_side03), .B_N(footless_fo3_side03_n), .P(footless_fo3_p_03), .Y(footless_fo3_load02_1_y), .Y_N(footless_fo3_load02_1_y_n));
 osc_footless_nand2_1 footless_fo3_load02_2 (.A(footless_fo3_y02), .A_N(footless_fo3_y02_n), .B(footless_fo3_side03), .B_N(footless_fo3_side03_n), .P(footless_fo3_p_03), .Y(footless_fo3_load02_2_y), .Y_N(footless_fo3_load02_2_y_n));
 sg13g2_tiehi footless_fo3_tiehi04 (.L_HI(footless_fo3_side04_hi));
 sg13g2_tielo footless_fo3_tielo04 (.L_LO(footless_fo3_side04_lo));
 osc_separator_1 footless_fo3_sep_side04 (.A(footless_fo3_side04_hi), .A_N(footless_fo3_side04_lo), .P(footless_fo3_p_04), .X(footless_fo3_side04), .X_N(footless_fo3_side04_n));
 osc_footless_nand2_1 footless_fo3_stage03 (.A(footless_fo3_y02), .A_N(footless_fo3_y02_n), .B(footless_fo3_side04), .B_N(footless_fo3_side04_n), .P(footless_fo3_p_04), .Y(footless_fo3_y), .Y_N(footless_fo3_y_n));
 osc_footless_nand2_1 footless_fo3_load03_1 (.A(footless_fo3_y), .A_N(footless_fo3_y_n), .B(footless_fo3_side04), .B_N(footless_fo3_side04_n), .P(footless_fo3_p_04), .Y(footless_fo3_load03_1_y), .Y_N(footless_fo3_load03_1_y_n));
 sg13g2_tiehi footless_fo3_tiehi05 (.L_HI(footless_fo3_side05_hi));
 sg13g2_tielo footless_fo3_tielo05 (.L_LO(footless_fo3_side05_lo));
 osc_separator_1 footless_fo3_sep_side05 (.A(footless_fo3_side05_hi), .A_N(footless_fo3_side05_lo), .P(footless_fo3_p_05), .X(footless_fo3_side05), .X_N(footless_fo3_side05_n));
 osc_footless_nand2_1 footless_fo3_load03_2 (.A(footless_fo3_y), .A_N(footless_fo3_y_n), .B(footless_fo3_side05), .B_N(footless_fo3_side05_n), .P(footless_fo3_p_05), .Y(footless_fo3_load03_2_y), .Y_N(footless_fo3_load03_2_y_n));

 // footed_fo2, as the flow writes it with supply pins
 sg13g2_tiehi footed_fo2_tiehi01 (.L_HI(footed_fo2_tie01_hi),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_tielo footed_fo2_tielo01 (.L_LO(footed_fo2_tie01_lo),
    .VDD(VDD),
    .VSS(VSS));
 osc_footed_nand2_1 footed_fo2_stage01 (.A(d_footed),
    .A_N(d_footed_n),
    .B(footed_fo2_tie01_hi),
    .B_N(footed_fo2_tie01_lo),
    .CLK(footed_fo2_clk_01),
    .VDD(VDD),
    .VSS(VSS),
    .Y(footed_fo2_y01),
    .Y_N(footed_fo2_y01_n));
 osc_footed_nand2_1 footed_fo2_load01_1 (.A(footed_fo2_y01),
    .A_N(footed_fo2_y01_n),
    .B(footed_fo2_tie01_hi),
    .B_N(footed_fo2_tie01_lo),
    .CLK(footed_fo2_clk_01),
    .VDD(VDD),
    .VSS(VSS),
    .Y(),
    .Y_N());
 osc_footed_nand2_1 footed_fo2_stage02 (.A(footed_fo2_y01),
    .A_N(footed_fo2_y01_n),
    .B(footed_fo2_tie01_hi),
    .B_N(footed_fo2_tie01_lo),
    .CLK(footed_fo2_clk_02),
    .VDD(VDD),
    .VSS(VSS),
    .Y(footed_fo2_y02),
    .Y_N(footed_fo2_y02_n));
 osc_footed_nand2_1 footed_fo2_load02_1 (.A(footed_fo2_y02),
    .A_N(footed_fo2_y02_n),
    .B(footed_fo2_tie01_hi),
    .B_N(footed_fo2_tie01_lo),
    .CLK(footed_fo2_clk_02),
    .VDD(VDD),
    .VSS(VSS));
 osc_footed_nand2_1 footed_fo2_stage03 (.A(footed_fo2_y02),
    .A_N(footed_fo2_y02_n),
    .B(footed_fo2_tie01_hi),
    .B_N(footed_fo2_tie01_lo),
    .CLK(footed_fo2_clk_02),
    .VDD(VDD),
    .VSS(VSS),
    .Y(footed_fo2_y),
    .Y_N(footed_fo2_y_n));
 osc_footed_nand2_1 footed_fo2_load03_1 (.A(footed_fo2_y),
    .A_N(footed_fo2_y_n),
    .B(footed_fo2_tie01_hi),
    .B_N(footed_fo2_tie01_lo),
    .CLK(footed_fo2_clk_02),
    .VDD(VDD),
    .VSS(VSS),
    .Y(footed_fo2_load03_1_y),
    .Y_N(footed_fo2_load03_1_y_n));

 // footed_fo3
 sg13g2_tiehi footed_fo3_tiehi01 (.L_HI(footed_fo3_tie01_hi));
 sg13g2_tielo footed_fo3_tielo01 (.L_LO(footed_fo3_tie01_lo));
 osc_footed_nand2_1 footed_fo3_stage01 (.A(d_footed), .A_N(d_footed_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_01), .Y(footed_fo3_y01), .Y_N(footed_fo3_y01_n));
 osc_footed_nand2_1 footed_fo3_load01_1 (.A(footed_fo3_y01), .A_N(footed_fo3_y01_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_01), .Y(footed_fo3_load01_1_y), .Y_N(footed_fo3_load01_1_y_n));
 osc_footed_nand2_1 footed_fo3_load01_2 (.A(footed_fo3_y01), .A_N(footed_fo3_y01_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_01), .Y(footed_fo3_load01_2_y), .Y_N(footed_fo3_load01_2_y_n));
 osc_footed_nand2_1 footed_fo3_stage02 (.A(footed_fo3_y01), .A_N(footed_fo3_y01_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_01), .Y(footed_fo3_y02), .Y_N(footed_fo3_y02_n));
 osc_footed_nand2_1 footed_fo3_load02_1 (.A(footed_fo3_y02), .A_N(footed_fo3_y02_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_01), .Y(footed_fo3_load02_1_y), .Y_N(footed_fo3_load02_1_y_n));
 osc_footed_nand2_1 footed_fo3_load02_2 (.A(footed_fo3_y02), .A_N(footed_fo3_y02_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_02), .Y(footed_fo3_load02_2_y), .Y_N(footed_fo3_load02_2_y_n));
 osc_footed_nand2_1 footed_fo3_stage03 (.A(footed_fo3_y02), .A_N(footed_fo3_y02_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_02), .Y(footed_fo3_y), .Y_N(footed_fo3_y_n));
 osc_footed_nand2_1 footed_fo3_load03_1 (.A(footed_fo3_y), .A_N(footed_fo3_y_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_02), .Y(footed_fo3_load03_1_y), .Y_N(footed_fo3_load03_1_y_n));
 sg13g2_tiehi footed_fo3_tiehi02 (.L_HI(footed_fo3_tie02_hi));
 sg13g2_tielo footed_fo3_tielo02 (.L_LO(footed_fo3_tie02_lo));
 osc_footed_nand2_1 footed_fo3_load03_2 (.A(footed_fo3_y), .A_N(footed_fo3_y_n), .B(footed_fo3_tie02_hi), .B_N(footed_fo3_tie02_lo), .CLK(footed_fo3_clk_02), .Y(footed_fo3_load03_2_y), .Y_N(footed_fo3_load03_2_y_n));

 // static_fo2, its port on an assign
 sg13g2_tiehi static_fo2_tiehi01 (.L_HI(static_fo2_tie01_hi));
 sg13g2_nand2_1 static_fo2_stage01 (.A(d_static), .B(static_fo2_tie01_hi), .Y(static_fo2_y01));
 sg13g2_nand2_1 static_fo2_load01_1 (.A(static_fo2_y01), .B(static_fo2_tie01_hi), .Y(static_fo2_load01_1_y));
 sg13g2_nand2_1 static_fo2_stage02 (.A(static_fo2_y01), .B(static_fo2_tie01_hi), .Y(static_fo2_y02));
 sg13g2_nand2_1 static_fo2_load02_1 (.A(static_fo2_y02), .B(static_fo2_tie01_hi), .Y(static_fo2_load02_1_y));
 sg13g2_nand2_1 static_fo2_stage03 (.A(static_fo2_y02), .B(static_fo2_tie01_hi), .Y(static_fo2_y03));
 sg13g2_nand2_1 static_fo2_load03_1 (.A(static_fo2_y03), .B(static_fo2_tie01_hi), .Y(static_fo2_load03_1_y));
 assign static_fo2_y = static_fo2_y03;

 // static_fo3, an escaped net name with a bracket
 sg13g2_tiehi static_fo3_tiehi01 (.L_HI(static_fo3_tie01_hi));
 sg13g2_nand2_1 static_fo3_stage01 (.A(d_static), .B(static_fo3_tie01_hi), .Y(\static_fo3_y01[0] ));
 sg13g2_nand2_1 static_fo3_load01_1 (.A(\static_fo3_y01[0] ), .B(static_fo3_tie01_hi), .Y(static_fo3_load01_1_y));
 sg13g2_nand2_1 static_fo3_load01_2 (.A(\static_fo3_y01[0] ), .B(static_fo3_tie01_hi), .Y(static_fo3_load01_2_y));
 sg13g2_nand2_1 static_fo3_stage02 (.A(\static_fo3_y01[0] ), .B(static_fo3_tie01_hi), .Y(static_fo3_y02));
 sg13g2_nand2_1 static_fo3_load02_1 (.A(static_fo3_y02), .B(static_fo3_tie01_hi), .Y(static_fo3_load02_1_y));
 sg13g2_nand2_1 static_fo3_load02_2 (.A(static_fo3_y02), .B(static_fo3_tie01_hi), .Y(static_fo3_load02_2_y));
 sg13g2_nand2_1 static_fo3_stage03 (.A(static_fo3_y02), .B(static_fo3_tie01_hi), .Y(static_fo3_y));
 sg13g2_nand2_1 static_fo3_load03_1 (.A(static_fo3_y), .B(static_fo3_tie01_hi), .Y(static_fo3_load03_1_y));
 sg13g2_nand2_1 static_fo3_load03_2 (.A(static_fo3_y), .B(static_fo3_tie01_hi));

 // AOI21 test, the gate as the flow writes it with supply pins
 osc_separator_1 aoi21_sep_a1 (.A(aoi21_a1), .A_N(aoi21_a1_n), .P(aoi21_p_01), .X(aoi21_sep_a1_x), .X_N(aoi21_sep_a1_x_n));
 osc_separator_1 aoi21_sep_a2 (.A(aoi21_a2), .A_N(aoi21_a2_n), .P(aoi21_p_01), .X(aoi21_sep_a2_x), .X_N(aoi21_sep_a2_x_n));
 osc_separator_1 aoi21_sep_b1 (.A(aoi21_b1), .A_N(aoi21_b1_n), .P(aoi21_p_01), .X(aoi21_sep_b1_x), .X_N(aoi21_sep_b1_x_n));
 osc_footless_aoi21_1 aoi21_gate (.A1(aoi21_sep_a1_x),
    .A1_N(aoi21_sep_a1_x_n),
    .A2(aoi21_sep_a2_x),
    .A2_N(aoi21_sep_a2_x_n),
    .B1(aoi21_sep_b1_x),
    .B1_N(aoi21_sep_b1_x_n),
    .P(aoi21_p_01),
    .VDD(VDD),
    .VSS(VSS),
    .Y(aoi21_y),
    .Y_N(aoi21_y_n));

 // fill and decap cells
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 (.VDD(VDD),
    .VSS(VSS));
 (* keep *) sg13g2_decap_4 FILLER_1_0 (.VDD(VDD), .VSS(VSS));
endmodule
