// Two four-phase clients share one resource through edra_mutex_1. Each grant
// passes a two-stage Muller pipeline to the client's own output channel.
module edra_handshake (
    input  reset_b,
    input  req1,
    output ack1,
    output out_req1,
    input  out_ack1,
    input  req2,
    output ack2,
    output out_req2,
    input  out_ack2
);
    wire request1, grant1, hold1, out_ack1_b, out_req1_b;
    wire request2, grant2, hold2, out_ack2_b, out_req2_b;

    // arbiter
    edra_mutex_1 arbiter (.R1(request1), .R2(request2), .G1(grant1), .G2(grant2));

    // client 1
    edra_ac2_1 request_1 (.A(req1), .B(hold1), .Y(request1));
    edra_c2_1 first_1 (.A(grant1), .B(hold1), .Y(ack1));
    edra_inv_1 out_ack_inv_1 (.A(out_ack1), .Y(out_ack1_b));
    edra_c2r_1 second_1 (.A(ack1), .B(out_ack1_b), .RESET_B(reset_b), .Y(out_req1));
    edra_inv_1 out_req_inv_1 (.A(out_req1), .Y(out_req1_b));
    edra_c2r_1 hold_1 (.A(out_req1_b), .B(out_req1_b), .RESET_B(reset_b), .Y(hold1));

    // client 2
    edra_ac2_1 request_2 (.A(req2), .B(hold2), .Y(request2));
    edra_c2_1 first_2 (.A(grant2), .B(hold2), .Y(ack2));
    edra_inv_1 out_ack_inv_2 (.A(out_ack2), .Y(out_ack2_b));
    edra_c2r_1 second_2 (.A(ack2), .B(out_ack2_b), .RESET_B(reset_b), .Y(out_req2));
    edra_inv_1 out_req_inv_2 (.A(out_req2), .Y(out_req2_b));
    edra_c2r_1 hold_2 (.A(out_req2_b), .B(out_req2_b), .RESET_B(reset_b), .Y(hold2));
endmodule
