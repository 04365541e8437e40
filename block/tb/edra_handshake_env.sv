`timescale 1ns / 1ps

package edra_handshake_env;
    // Delays are whole steps of 0.1 ns and never zero, so no client or channel answers in
    // the step of its cause, and the checks can read the block 1 ps after each step.
    function automatic realtime delay(int steps);
        return $urandom_range(steps, 1) * 0.1;
    endfunction

    function automatic bit is_seed(string text);
        if (text.len() == 0 || text.len() > 9) begin
            return 1'b0;
        end
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] < "0" || text[i] > "9") begin
                return 1'b0;
            end
        end
        return text.atoi() > 0;
    endfunction
endpackage

// A four-phase client. Its first request goes out in the step in which start rises, so
// that two clients started together reach the mutex in one step.
module edra_handshake_client #(
    parameter int CYCLES = 200,
    parameter int DELAY_STEPS = 100
) (
    input  logic start,
    input  logic ack,
    output logic req
);
    initial begin
        req = 1'b0;
        wait (start);
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            if (cycle > 0) begin
                #(edra_handshake_env::delay(DELAY_STEPS));
            end
            req = 1'b1;
            wait (ack);
            #(edra_handshake_env::delay(DELAY_STEPS));
            req = 1'b0;
            wait (!ack);
        end
    end
endmodule

// The receiver of one output channel. It waits for the release of reset because the
// block's state is random at time 0 until reset has settled it.
module edra_handshake_channel #(
    parameter int DELAY_STEPS = 100
) (
    input  logic reset_b,
    input  logic out_req,
    output logic out_ack
);
    initial begin
        out_ack = 1'b0;
        wait (reset_b);
        forever begin
            wait (out_req);
            #(edra_handshake_env::delay(DELAY_STEPS));
            out_ack = 1'b1;
            wait (!out_req);
            #(edra_handshake_env::delay(DELAY_STEPS));
            out_ack = 1'b0;
        end
    end
endmodule
