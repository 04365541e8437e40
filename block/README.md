# Handshake block

The block is not built yet. It will join two four-phase clients to a shared resource through `edra_mutex_1`, each grant passing a two-stage Muller pipeline of `edra_c2_1` and inverters.

Each client's mutex request comes from an `edra_ac2_1` whose A input is the client's request. Its B input must come from the inverse of the second pipeline stage, not from the first stage's output. With B on the first stage, the mutex request stays high after the client drops its request, the first stage waits for the grant to fall, and the grant waits for the request, so the first token never leaves. With B on the inverse of the second stage the request can fall only once the second stage holds the token, and the first stage empties after it. Reset clears the request through `edra_c2r_1`. The block's testbench must show 200 full cycles for each client.
