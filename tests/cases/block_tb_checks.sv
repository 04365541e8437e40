`timescale 1ns / 1ps

module block_tb_checks;
    logic reset_b = 1'b0;
    logic req1 = 1'b0, ack1 = 1'b0, out_req1 = 1'b0, out_ack1 = 1'b0;
    logic req2 = 1'b0, ack2 = 1'b0, out_req2 = 1'b0, out_ack2 = 1'b0;
    logic request1 = 1'b0, request2 = 1'b0, grant1 = 1'b0, grant2 = 1'b0;
    wire complete;

    edra_handshake_checks checks (.*);

    // one cell check of each function
    logic inv_a = 1'b0, inv_y = 1'b1;
    logic ac2_a = 1'b0, ac2_b = 1'b0, ac2_y = 1'b0;
    logic c2_a = 1'b0, c2_b = 1'b0, c2_y = 1'b0;
    logic c2r_a = 1'b0, c2r_b = 1'b0, c2r_reset_b = 1'b0, c2r_y = 1'b0;
    edra_cell_check #("case_inv", "inv") case_inv (inv_a, 1'b0, 1'b1, inv_y);
    edra_cell_check #("case_ac2", "ac2") case_ac2 (ac2_a, ac2_b, 1'b1, ac2_y);
    edra_cell_check #("case_c2", "c2") case_c2 (c2_a, c2_b, 1'b1, c2_y);
    edra_cell_check #("case_c2r", "c2r") case_c2r (c2r_a, c2r_b, c2r_reset_b, c2r_y);

    task automatic step();
        #1;
    endtask

    // Changes fall on half nanoseconds, clear of the watchdog's whole ones.
    task automatic release_reset();
        #1.5 reset_b = 1'b1;
        step();
    endtask

    // Cases start from reset and a tie won by client 1, as the testbench does.
    task automatic start();
        release_reset();
        {req1, req2, request1, request2, grant1} = '1;
        step();
        ack1 = 1'b1;
        step();
    endtask

    // The rest of client 1's first cycle, then client 2's, both whole.
    task automatic finish_first_cycles();
        {req1, request1, grant1, ack1} = '0;
        grant2 = 1'b1;
        step();
        ack2 = 1'b1;
        step();
        {req2, request2, grant2} = '0;
        step();
        ack2 = 1'b0;
        step();
    endtask

    task automatic rest(int pause);
        if (pause > 0) begin
            #(pause);
        end
    endtask

    // A client cycle in which the acknowledge rises in the request's own step, with a
    // pause after each step
    task automatic client_cycle(int n, int pause = 0);
        if (n == 1) begin
            {req1, request1, grant1, ack1} = '1;
            step();
            rest(pause);
            {req1, request1, grant1} = '0;
            step();
            rest(pause);
            ack1 = 1'b0;
        end else begin
            {req2, request2, grant2, ack2} = '1;
            step();
            rest(pause);
            {req2, request2, grant2} = '0;
            step();
            rest(pause);
            ack2 = 1'b0;
        end
        step();
        rest(pause);
    endtask

    // Output channel cycles, the first in single steps and the next ones with the
    // request answering in the acknowledge's step
    task automatic channel_cycles(int count);
        {out_req1, out_req2} = '1;
        step();
        for (int cycle = 0; cycle < count; cycle++) begin
            {out_ack1, out_ack2} = '1;
            step();
            {out_req1, out_req2} = '0;
            step();
            {out_ack1, out_ack2} = '0;
            if (cycle < count - 1) begin
                {out_req1, out_req2} = '1;
            end
            step();
        end
    endtask

    task automatic cell_holds();
        {c2_a, c2_b} = 2'b10;
        step();
        c2_y = 1'b1;
        step();
        {ac2_a, ac2_b, ac2_y} = 3'b011;
        step();
        ac2_y = 1'b0;
        step();
        {c2r_reset_b, c2r_a, c2r_b} = 3'b110;
        step();
        c2r_y = 1'b1;
        step();
    endtask

    initial begin
        string name;
        if (!$value$plusargs("case=%s", name)) begin
            $fatal(1, "usage: +case=NAME");
        end
        case (name)
            "pass": begin
                start();
                finish_first_cycles();
                for (int cycle = 1; cycle < 200; cycle++) begin
                    client_cycle(1);
                    client_cycle(2);
                end
                #99;
                channel_cycles(200);
                cell_holds();
                $finish;
            end
            "seeds": begin
                automatic string texts [9] = '{"", "0", "1", "12x", "abc", "999999999", "1000000000", "-3", " 5"};
                automatic string verdicts = "";
                foreach (texts[i]) begin
                    verdicts = {verdicts, edra_handshake_env::is_seed(texts[i]) ? "1" : "0"};
                end
                $display("seeds %s", verdicts);
                $finish;
            end
            "reset_busy": begin
                out_ack1 = 1'b1;
                start();
            end
            "no_tie": begin
                release_reset();
                {req1, request1, grant1} = '1;
                step();
            end
            "tie_low": begin
                release_reset();
                {req1, req2, request1, request2} = '1;
                step();
            end
            "tie_high": begin
                release_reset();
                {req1, req2, request1, request2, grant1, grant2} = '1;
                step();
            end
            "overlap": begin
                start();
                grant2 = 1'b1;
                step();
            end
            "arbiter": begin
                start();
                finish_first_cycles();
                {req1, request1, grant2} = '1;
                step();
            end
            "arbiter_switch": begin
                start();
                {grant1, grant2} = 2'b01;
                step();
            end
            "ack_early": begin
                start();
                finish_first_cycles();
                ack1 = 1'b1;
                step();
            end
            "ack_late": begin
                start();
                {req1, request1, grant1, ack1} = '0;
                grant2 = 1'b1;
                step();
                ack2 = 1'b1;
                step();
                ack2 = 1'b0;
                step();
            end
            "req_early": begin
                start();
                finish_first_cycles();
                {req1, request1, grant1} = '1;
                step();
                {req1, request1, grant1} = '0;
                step();
            end
            "req_again": begin
                start();
                {req1, request1, grant1} = '0;
                grant2 = 1'b1;
                step();
                {req1, request1} = '1;
                step();
            end
            "client_swap": begin
                start();
                finish_first_cycles();
                {req1, request1, grant1} = '1;
                step();
                {req1, request1, grant1} = '0;
                ack1 = 1'b1;
                step();
            end
            "out_req_early": begin
                start();
                out_req1 = 1'b1;
                step();
                out_req1 = 1'b0;
                step();
            end
            "out_both": begin
                start();
                {out_req2, out_ack2} = '1;
                step();
            end
            "pulse": begin
                int seen;
                start();
                finish_first_cycles();
                seen = checks.changes[8];
                ack1 = 1'b1;
                wait (checks.changes[8] == seen + 1);
                ack1 = 1'b0;
                step();
            end
            "request_pulse": begin
                int seen;
                start();
                finish_first_cycles();
                seen = checks.changes[2];
                request1 = 1'b1;
                wait (checks.changes[2] == seen + 1);
                request1 = 1'b0;
                step();
            end
            "wait_past": begin
                start();
                {req1, request1, grant1} = '0;
                grant2 = 1'b1;
                step();
                ack1 = 1'b0;
                step();
                {req1, request1, ack1} = '1;
                step();
            end
            "quiet_past": begin
                start();
                finish_first_cycles();
                #100;
                {req1, request1, grant1} = '1;
                step();
            end
            "run_past": begin
                start();
                finish_first_cycles();
                for (int cycle = 1; cycle < 199; cycle++) begin
                    client_cycle(1, 99);
                end
                for (int cycle = 1; cycle < 199; cycle++) begin
                    client_cycle(2, 99);
                end
            end
            "end_short": begin
                start();
                finish_first_cycles();
                for (int cycle = 1; cycle < 200; cycle++) begin
                    client_cycle(1);
                    if (cycle < 199) begin
                        client_cycle(2);
                    end
                end
                channel_cycles(200);
                $finish;
            end
            "inv": begin
                step();
                inv_a = 1'b1;
                step();
            end
            "ac2_set": begin
                step();
                ac2_a = 1'b1;
                step();
            end
            "ac2_clear": begin
                step();
                ac2_y = 1'b1;
                step();
            end
            "c2": begin
                step();
                {c2_a, c2_b} = '1;
                step();
            end
            "c2r_reset": begin
                step();
                c2r_y = 1'b1;
                step();
            end
            "c2r": begin
                c2r_reset_b = 1'b1;
                step();
                c2r_y = 1'b1;
                step();
            end
            default: $fatal(1, "no case %s", name);
        endcase
        step();
        $display("case %s ran to its end", name);
        $finish;
    end
endmodule
