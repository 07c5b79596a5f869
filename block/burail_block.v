// burail_block: NSDDL datapath for the routed block

module burail_block (
    input        CLK,
    input        RESET_B,
    input  [7:0] D,
    input  [2:0] S,
    output       Q_T,
    output       Q_F
);

    wire pre, dis;

    // Phase generator on CLK: precharge, evaluation, discharge and gap, one CLK period each
    burail_phasegen_1 u_phase (.CLK(CLK), .RESET_B(RESET_B), .PRE(pre), .DIS(dis));

    // Input registers on DIS, one dual-rail register for each bit
    wire [7:0] d_n, d_t, d_f;
    wire [2:0] s_n, s_t, s_f;
    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : data
            sky130_fd_sc_hd__inv_1 u_n (.A(D[index]), .Y(d_n[index]));
            burail_drtspc_dff_1 u_reg (.CLK(dis), .D_T(D[index]), .D_F(d_n[index]),
                .Q_T(d_t[index]), .Q_F(d_f[index]));
        end
        for (index = 0; index < 3; index = index + 1) begin : select
            sky130_fd_sc_hd__inv_1 u_n (.A(S[index]), .Y(s_n[index]));
            burail_drtspc_dff_1 u_reg (.CLK(dis), .D_T(S[index]), .D_F(s_n[index]),
                .Q_T(s_t[index]), .Q_F(s_f[index]));
        end
    endgenerate

    // Tree of multiplexers: level 1 on S[0], level 2 on S[1], level 3 on S[2]
    wire [3:0] l1_t, l1_f;
    wire [1:0] l2_t, l2_f;
    wire y_t, y_f;
    generate
        for (index = 0; index < 4; index = index + 1) begin : level1
            burail_nsddl_mux2_1 u_mux (
                .A_T(d_t[2 * index]), .A_F(d_f[2 * index]), .B_T(d_t[2 * index + 1]), .B_F(d_f[2 * index + 1]),
                .S_T(s_t[0]), .S_F(s_f[0]), .PRE(pre), .DIS(dis), .Y_T(l1_t[index]), .Y_F(l1_f[index]));
        end
        for (index = 0; index < 2; index = index + 1) begin : level2
            burail_nsddl_mux2_1 u_mux (
                .A_T(l1_t[2 * index]), .A_F(l1_f[2 * index]), .B_T(l1_t[2 * index + 1]), .B_F(l1_f[2 * index + 1]),
                .S_T(s_t[1]), .S_F(s_f[1]), .PRE(pre), .DIS(dis), .Y_T(l2_t[index]), .Y_F(l2_f[index]));
        end
    endgenerate
    burail_nsddl_mux2_1 u_level3 (
        .A_T(l2_t[0]), .A_F(l2_f[0]), .B_T(l2_t[1]), .B_F(l2_f[1]),
        .S_T(s_t[2]), .S_F(s_f[2]), .PRE(pre), .DIS(dis), .Y_T(y_t), .Y_F(y_f));

    // DNOR pair on the result, and the output register
    wire n_t, n_f, held_t, held_f;
    burail_dnor_1 u_dnor (.A_T(y_t), .A_F(y_f), .PRE(pre), .DIS(dis), .Y_T(n_t), .Y_F(n_f));

    // The clock tree brings DIS to the output register later than to the DNOR, so a buffer
    // on each rail keeps the discharge off D until the register's hold time has passed
    sky130_fd_sc_hd__buf_1 u_hold_t (.A(n_t), .X(held_t));
    sky130_fd_sc_hd__buf_1 u_hold_f (.A(n_f), .X(held_f));
    burail_drtspc_dff_1 u_out (.CLK(dis), .D_T(held_t), .D_F(held_f), .Q_T(Q_T), .Q_F(Q_F));

endmodule
