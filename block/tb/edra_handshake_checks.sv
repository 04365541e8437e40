`timescale 1ns / 1ps

module edra_handshake_checks #(
    parameter int CYCLES = 200,
    parameter int WAIT_LIMIT = 1,
    parameter int QUIET_STEPS = 100,
    parameter int RUN_STEPS = 100000
) (
    input  logic reset_b,
    input  logic req1,
    input  logic ack1,
    input  logic out_req1,
    input  logic out_ack1,
    input  logic req2,
    input  logic ack2,
    input  logic out_req2,
    input  logic out_ack2,
    input  logic request1,
    input  logic request2,
    input  logic grant1,
    input  logic grant2,
    output logic complete
);
    logic [2:1] req, ack, out_req, out_ack, request, grant;
    assign req = {req2, req1};
    assign ack = {ack2, ack1};
    assign out_req = {out_req2, out_req1};
    assign out_ack = {out_ack2, out_ack1};
    assign request = {request2, request1};
    assign grant = {grant2, grant1};

    wire [8:0] ports = {reset_b, req, ack, out_req, out_ack};

    // counts

    int cycles [1:2] = '{0, 0};
    int out_cycles [1:2] = '{0, 0};
    int waited [1:2] = '{0, 0};
    int longest_wait [1:2] = '{0, 0};
    int tie_wins [1:2] = '{0, 0};
    bit armed = 1'b0;
    bit started = 1'b0;

    assign complete = cycles[1] == CYCLES && cycles[2] == CYCLES
        && out_cycles[1] == CYCLES && out_cycles[2] == CYCLES;

    // The ports and the arbiter's pins, every change of which is counted as it happens,
    // so that a pulse that starts and ends within one step still shows at the settled read.
    // The arbiter is the one cell that Verilator runs on events of its inputs, so a pulse
    // on its request would change its state.
    wire [12:0] nets = {ports, request, grant};
    int changes [13];
    initial begin
        foreach (changes[i]) begin
            changes[i] = 0;
        end
    end
    for (genvar i = 0; i < 13; i++) begin : count
        always @(nets[i]) changes[i]++;
    end

    function automatic string net_name(int index);
        case (index)
            12: return "reset_b";
            11: return "req2";
            10: return "req1";
            9: return "ack2";
            8: return "ack1";
            7: return "out_req2";
            6: return "out_req1";
            5: return "out_ack2";
            4: return "out_ack1";
            3: return "arbiter R2";
            2: return "arbiter R1";
            1: return "arbiter G2";
            default: return "arbiter G1";
        endcase
    endfunction

    function automatic void fail(string message);
        $fatal(1, "%s", message);
    endfunction

    function automatic string now();
        return $sformatf("%0.3f ns", $realtime);
    endfunction

    // settled steps

    // The checks read the nets 1 ps after any of them moved. The clients and channels wait
    // at least 0.1 ns before they answer, so the block has settled by then and nothing
    // else has moved.
    event settled;
    always @(nets) begin
        #0.001;
        ->settled;
    end

    logic [2:1] req_before = '0, ack_before = '0, out_req_before = '0, out_ack_before = '0;
    logic [2:1] request_before = '0, grant_before = '0;
    int changes_before [13] = '{default: 0};

    // Phases of a four-phase channel in protocol order: idle, requested, acknowledged and
    // released.
    function automatic int phase(logic request_bit, logic acknowledge_bit);
        case ({request_bit, acknowledge_bit})
            2'b00: return 0;
            2'b10: return 1;
            2'b11: return 2;
            default: return 3;
        endcase
    endfunction

    function automatic string edge_name(logic value);
        return value ? "rose" : "fell";
    endfunction

    function automatic string level_name(logic value);
        return value ? "high" : "low";
    endfunction

    // One settled step of a channel; returns 1 when the step finished a cycle. The block
    // answers within the step that caused it, so a step may move two phases when the
    // environment's change comes first: on a client channel the request and then the
    // acknowledge, on an output channel the acknowledge and then the request.
    function automatic bit advance(string request_name, string acknowledge_name,
                                   bit block_acknowledges, logic request_was,
                                   logic acknowledge_was, logic request_is,
                                   logic acknowledge_is);
        int from = phase(request_was, acknowledge_was);
        int distance = (phase(request_is, acknowledge_is) - from + 4) % 4;
        bit environment_first = (from % 2 == 0) == block_acknowledges;
        if (distance == 0) begin
            return 1'b0;
        end
        if (distance == 1 || (distance == 2 && environment_first)) begin
            return from + distance >= 4;
        end
        if (request_was == request_is) begin
            fail($sformatf("protocol: %s %s while %s was %s at %s", acknowledge_name,
                           edge_name(acknowledge_is), request_name, level_name(request_is),
                           now()));
        end else if (acknowledge_was == acknowledge_is) begin
            fail($sformatf("protocol: %s %s while %s was %s at %s", request_name,
                           edge_name(request_is), acknowledge_name, level_name(acknowledge_is),
                           now()));
        end
        fail($sformatf("protocol: %s and %s went from %b%b to %b%b in one step at %s",
                       request_name, acknowledge_name, request_was, acknowledge_was,
                       request_is, acknowledge_is, now()));
        return 1'b0;
    endfunction

    // A tie is a step that takes the mutex from no request and no grant to both requests.
    function automatic bit tie_step();
        return request_before == 2'b00 && grant_before == 2'b00 && request == 2'b11;
    endfunction

    function automatic void check_arbiter();
        if (tie_step()) begin
            if (grant == 2'b00) begin
                fail($sformatf("tie at %s: request1 and request2 rose in one step and both grants stayed low", now()));
            end
            if (grant == 2'b11) begin
                fail($sformatf("tie at %s: request1 and request2 rose in one step and both grants rose", now()));
            end
            tie_wins[grant[1] ? 1 : 2]++;
            $display("block-tb: tie at %s, request1 and request2 rose in one step with both grants low before it, grant%0d won",
                     now(), grant[1] ? 1 : 2);
        end
        if (!started && armed && request != 2'b00) begin
            started = 1'b1;
            if (!tie_step()) begin
                fail($sformatf("tie: the clients' first requests did not reach the mutex in one step (request1=%b request2=%b at %s)",
                               request[1], request[2], now()));
            end
        end
        if (request == 2'b11 ? grant != 2'b10 && grant != 2'b01 : grant != request) begin
            fail($sformatf("settle: arbiter has R1=%b R2=%b G1=%b G2=%b at %s",
                           request[1], request[2], grant[1], grant[2], now()));
        end
        if (request_before == 2'b11 && request == 2'b11 && grant_before != 2'b00
                && grant != grant_before) begin
            fail($sformatf("settle: arbiter moved the grant to G%0d while both requests stayed high at %s",
                           grant[1] ? 1 : 2, now()));
        end
    endfunction

    function automatic void check_ports();
        if (!armed) begin
            if (reset_b) begin
                armed = 1'b1;
                for (int i = 4; i < 12; i++) begin
                    if (nets[i]) begin
                        fail($sformatf("reset: %s high when reset_b rose at %s", net_name(i), now()));
                    end
                end
            end
            return;
        end
        if (!reset_b) begin
            fail($sformatf("reset: reset_b fell during the run at %s", now()));
        end
        for (int i = 0; i < 13; i++) begin
            if (changes[i] - changes_before[i] > 1) begin
                fail($sformatf("pulse: %s changed %0d times in one step at %s", net_name(i),
                               changes[i] - changes_before[i], now()));
            end
        end
        for (int n = 1; n <= 2; n++) begin
            if (advance($sformatf("req%0d", n), $sformatf("ack%0d", n), 1'b1, req_before[n],
                        ack_before[n], req[n], ack[n])) begin
                cycles[n]++;
            end
            if (advance($sformatf("out_req%0d", n), $sformatf("out_ack%0d", n), 1'b0,
                        out_req_before[n], out_ack_before[n], out_req[n], out_ack[n])) begin
                out_cycles[n]++;
            end
            if (cycles[n] > CYCLES || out_cycles[n] > CYCLES) begin
                fail($sformatf("protocol: client %0d or its output channel went past %0d cycles at %s",
                               n, CYCLES, now()));
            end
        end
    endfunction

    // A client waits while its request is up and its acknowledge is not. Each rise of the
    // other client's acknowledge in that time is a cycle it waited through.
    function automatic void check_waits();
        for (int n = 1; n <= 2; n++) begin
            int other = 3 - n;
            if (req[n] && !ack[n]) begin
                if (ack[other] && !ack_before[other]) begin
                    waited[n]++;
                end
            end else begin
                waited[n] = 0;
            end
            if (waited[n] > longest_wait[n]) begin
                longest_wait[n] = waited[n];
            end
            if (waited[n] > WAIT_LIMIT) begin
                fail($sformatf("wait: client %0d waited through %0d of client %0d's cycles, limit %0d, at %s",
                               n, waited[n], other, WAIT_LIMIT, now()));
            end
        end
    endfunction

    always @(settled) begin
        check_arbiter();
        check_ports();
        check_waits();
        req_before = req;
        ack_before = ack;
        out_req_before = out_req;
        out_ack_before = out_ack;
        request_before = request;
        grant_before = grant;
        changes_before = changes;
    end

    // mutual exclusion

    // Read at every change of a grant rather than at the settled read, so that an overlap
    // within one step is seen too.
    always @(grant1 or grant2) begin
        if (grant1 && grant2) begin
            if (tie_step()) begin
                fail($sformatf("tie at %s: request1 and request2 rose in one step and both grants rose", now()));
            end
            fail($sformatf("exclusion: grant1 and grant2 high together at %s", now()));
        end
    end

    // watchdog

    function automatic string short_sides();
        string text = "";
        for (int n = 1; n <= 2; n++) begin
            if (cycles[n] < CYCLES) begin
                text = {text, text.len() > 0 ? ", " : "", $sformatf("client %0d", n)};
            end
        end
        for (int n = 1; n <= 2; n++) begin
            if (out_cycles[n] < CYCLES) begin
                text = {text, text.len() > 0 ? ", " : "", $sformatf("output channel %0d", n)};
            end
        end
        return text;
    endfunction

    function automatic void show_sides();
        for (int n = 1; n <= 2; n++) begin
            $display("block-tb: client %0d at %0d of %0d cycles and its output channel at %0d, req%0d=%b ack%0d=%b out_req%0d=%b out_ack%0d=%b",
                     n, cycles[n], CYCLES, out_cycles[n], n, req[n], n, ack[n], n, out_req[n],
                     n, out_ack[n]);
        end
    endfunction

    // The watchdog counts 1 ns steps. Verilator ends a run without a word once every
    // process waits, so a block that stops would otherwise pass.
    initial begin
        automatic int seen = 0;
        automatic int quiet = 0;
        for (int step = 1; !complete; step++) begin
            automatic int total = 0;
            #1;
            for (int i = 4; i < 13; i++) begin
                total += changes[i];
            end
            if (total != seen) begin
                seen = total;
                quiet = 0;
            end else begin
                quiet++;
            end
            if (complete) begin
                break;
            end
            if (quiet >= QUIET_STEPS) begin
                show_sides();
                fail($sformatf("watchdog: no port changed for %0d ns, stuck: %s", QUIET_STEPS,
                               short_sides()));
            end
            if (step >= RUN_STEPS) begin
                show_sides();
                fail($sformatf("watchdog: %0d ns without %0d cycles, short: %s", RUN_STEPS, CYCLES,
                               short_sides()));
            end
        end
    end

    // end of run

    // After a $finish, Verilator prints a $fatal of a final block but exits with status 0,
    // so the runner fails any log that holds one.
    final begin
        if (!complete) begin
            show_sides();
            fail($sformatf("end: the run stopped at %s short of %0d cycles: %s", now(), CYCLES,
                           short_sides()));
        end else begin
            $display("block-tb: passed, %0d cycles on each client and output channel by %s, ties won by clients 1 and 2: %0d and %0d, longest waits of clients 1 and 2: %0d and %0d of the other's cycles",
                     CYCLES, now(), tie_wins[1], tie_wins[2], longest_wait[1], longest_wait[2]);
        end
    end
endmodule

// One cell's equation on its own pins, read 1 ps after any of them moved: a zero-delay
// loop that Verilator has finished evaluating leaves every cell at its equation.
module edra_cell_check #(
    parameter string CELL = "first_1",
    parameter string FUNCTION = "c2"
) (
    input logic a,
    input logic b,
    input logic reset_b,
    input logic y
);
    always @(a or b or reset_b or y) begin
        bit held;
        #0.001;
        case (FUNCTION)
            "inv": held = y == !a;
            "ac2": held = a ? y : (b || !y);
            "c2": held = a != b || y == a;
            default: held = reset_b ? a != b || y == a : !y;
        endcase
        if (!held) begin
            $fatal(1, "settle: %s (%s) has A=%b B=%b RESET_B=%b Y=%b at %0.3f ns", CELL, FUNCTION,
                   a, b, reset_b, y, $realtime);
        end
    end
endmodule
