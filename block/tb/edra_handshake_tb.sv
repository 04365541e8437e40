`timescale 1ns / 1ps

module edra_handshake_tb;
    localparam int CYCLES = 200;

    logic reset_b = 1'b0;
    logic start = 1'b0;
    wire req1, ack1, out_req1, out_ack1;
    wire req2, ack2, out_req2, out_ack2;
    wire complete;

    edra_handshake dut (
        .reset_b(reset_b),
        .req1(req1),
        .ack1(ack1),
        .out_req1(out_req1),
        .out_ack1(out_ack1),
        .req2(req2),
        .ack2(ack2),
        .out_req2(out_req2),
        .out_ack2(out_ack2)
    );

    // environment

    edra_handshake_client #(.CYCLES(CYCLES)) client_1 (.start(start), .ack(ack1), .req(req1));
    edra_handshake_client #(.CYCLES(CYCLES)) client_2 (.start(start), .ack(ack2), .req(req2));
    edra_handshake_channel channel_1 (.reset_b(reset_b), .out_req(out_req1), .out_ack(out_ack1));
    edra_handshake_channel channel_2 (.reset_b(reset_b), .out_req(out_req2), .out_ack(out_ack2));

    // checks

    edra_handshake_checks #(.CYCLES(CYCLES)) checks (
        .reset_b(reset_b),
        .req1(req1),
        .ack1(ack1),
        .out_req1(out_req1),
        .out_ack1(out_ack1),
        .req2(req2),
        .ack2(ack2),
        .out_req2(out_req2),
        .out_ack2(out_ack2),
        .request1(dut.arbiter.R1),
        .request2(dut.arbiter.R2),
        .grant1(dut.arbiter.G1),
        .grant2(dut.arbiter.G2),
        .complete(complete)
    );

    // Each cell is read on its own pins, so that the check holds whatever the wiring.
    edra_cell_check #("request_1", "ac2") settle_request_1 (
        dut.request_1.A, dut.request_1.B, 1'b1, dut.request_1.Y);
    edra_cell_check #("first_1", "c2") settle_first_1 (
        dut.first_1.A, dut.first_1.B, 1'b1, dut.first_1.Y);
    edra_cell_check #("second_1", "c2r") settle_second_1 (
        dut.second_1.A, dut.second_1.B, dut.second_1.RESET_B, dut.second_1.Y);
    edra_cell_check #("hold_1", "c2r") settle_hold_1 (
        dut.hold_1.A, dut.hold_1.B, dut.hold_1.RESET_B, dut.hold_1.Y);
    edra_cell_check #("out_ack_inv_1", "inv") settle_out_ack_inv_1 (
        dut.out_ack_inv_1.A, 1'b0, 1'b1, dut.out_ack_inv_1.Y);
    edra_cell_check #("out_req_inv_1", "inv") settle_out_req_inv_1 (
        dut.out_req_inv_1.A, 1'b0, 1'b1, dut.out_req_inv_1.Y);
    edra_cell_check #("request_2", "ac2") settle_request_2 (
        dut.request_2.A, dut.request_2.B, 1'b1, dut.request_2.Y);
    edra_cell_check #("first_2", "c2") settle_first_2 (
        dut.first_2.A, dut.first_2.B, 1'b1, dut.first_2.Y);
    edra_cell_check #("second_2", "c2r") settle_second_2 (
        dut.second_2.A, dut.second_2.B, dut.second_2.RESET_B, dut.second_2.Y);
    edra_cell_check #("hold_2", "c2r") settle_hold_2 (
        dut.hold_2.A, dut.hold_2.B, dut.hold_2.RESET_B, dut.hold_2.Y);
    edra_cell_check #("out_ack_inv_2", "inv") settle_out_ack_inv_2 (
        dut.out_ack_inv_2.A, 1'b0, 1'b1, dut.out_ack_inv_2.Y);
    edra_cell_check #("out_req_inv_2", "inv") settle_out_req_inv_2 (
        dut.out_req_inv_2.A, 1'b0, 1'b1, dut.out_req_inv_2.Y);

    // reset, then both clients in one step

    initial begin
        string text;
        if (!$value$plusargs("seed=%s", text) || !edra_handshake_env::is_seed(text)) begin
            $fatal(1, "usage: +seed=N, N a whole number from 1 to 999999999");
        end
        void'($urandom(text.atoi()));
        $display("block-tb: seed %0d", text.atoi());
        #10 reset_b = 1'b1;
        #10 start = 1'b1;
        wait (complete);
        #20 $finish;
    end
endmodule
