edra_handshake: full four-phase handshakes of both clients through the routed block, and their cycle times

* The block is the flat netlist that make block-extract writes from the routed layout,
* with its wiring capacitance.
.include $ROOT/build/block/edra_handshake.spice

* Each client answers its ack with req = !ack after dreq, and each output channel answers
* out_req with out_ack = out_req after dack, through XSPICE gates whose delays do not move
* with the corner. The 50 ps ramp and the edra_inv_1 that drive each answer add about
* 0.1 ns at tt. 300 ps is about the delay of one of our C-elements at tt, so a client
* answers as quickly as one more stage of logic would. It is also shorter than the block's
* path from ack up through out_req to hold down (0.57 ns at tt without wiring), so the
* mutex request falls on hold and not on the client, and out_ack is up long before the
* first stage falls. The closing delays then stand once in a cycle, in the client's next
* request, and the rest of the cycle is the block's own.
.param dreq=300p dack=300p

* Competing, both clients run for tcompete. Alone, one client runs for talone while the
* other keeps req low. On the routed block the competing window holds 38 full cycles a
* client at tt and 25 at ss, and 20 of them allow a competing cycle of about 6 ns.
.param tcompete=130n talone=25n
.csparam tcompete={tcompete} talone={talone}

Vdd vdd 0 {vdd}

* reset_b low until 2 ns, driven like the inputs of our other benches
Vreset sreset 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Xdreset sreset 0 0 vdd vdd reset_b edra_inv_1

* Client 2 starts 0.4 ns after client 1, so the first requests do not tie at the mutex.
Venable1 enable1 0 PWL(0 0 3n 0 3.05n {vdd})
Venable2 enable2 0 PWL(0 0 3.4n 0 3.45n {vdd})

Xblock reset_b req1 out_ack1 req2 out_ack2 0 0 vdd vdd ack1 out_req1 ack2 out_req2 edra_handshake

* closing elements
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model client d_nand(rise_delay={dreq} fall_delay={dreq})
.model channel d_inverter(rise_delay={dack} fall_delay={dack})

Asense1 [enable1 ack1 out_req1] [enable1_d ack1_d out_req1_d] sense
Aclient1 [~ack1_d enable1_d] req1_b_d client
Achannel1 out_req1_d out_ack1_b_d channel
Adrive1 [req1_b_d out_ack1_b_d] [req1_b out_ack1_b] drive
Xreq1 req1_b 0 0 vdd vdd req1 edra_inv_1
Xout_ack1 out_ack1_b 0 0 vdd vdd out_ack1 edra_inv_1

Asense2 [enable2 ack2 out_req2] [enable2_d ack2_d out_req2_d] sense
Aclient2 [~ack2_d enable2_d] req2_b_d client
Achannel2 out_req2_d out_ack2_b_d channel
Adrive2 [req2_b_d out_ack2_b_d] [req2_b out_ack2_b] drive
Xreq2 req2_b 0 0 vdd vdd req2 edra_inv_1
Xout_ack2 out_ack2_b 0 0 vdd vdd out_ack2 edra_inv_1

* output loads, fanout one
Xload_ack1 ack1 0 0 vdd vdd load_ack1 edra_inv_1
Xload_out_req1 out_req1 0 0 vdd vdd load_out_req1 edra_inv_1
Xload_ack2 ack2 0 0 vdd vdd load_ack2 edra_inv_1
Xload_out_req2 out_req2 0 0 vdd vdd load_out_req2 edra_inv_1

.control
set num_threads=1
setplot const
let cycles = vector(2) * 0
let alone_ns = vector(2) * 0
let competing_ns = vector(2) * 0
let timed = vector(2) * 0
let alone_timed = vector(2) * 0
let enable1 = @venable1[pwl]
let enable2 = @venable2[pwl]
let idle = enable1
let idle[5] = 0

* Run 0 has both clients competing, run 1 client 1 alone and run 2 client 2 alone.
* A later run starts with reset, because the XSPICE gates would otherwise start from the
* states that the last run left. Reset also undoes alter, so the enables are set after it.
foreach run 0 1 2
  if $run gt 0
    reset
  end
  alter @venable1[pwl] = enable1
  alter @venable2[pwl] = enable2
  if $run = 0
    set clients = ( 1 2 )
    tran 10p $&tcompete 0 50p
  end
  if $run = 1
    set clients = ( 1 )
    alter @venable2[pwl] = idle
    tran 10p $&talone 0 50p
  end
  if $run = 2
    set clients = ( 2 )
    alter @venable1[pwl] = idle
    tran 10p $&talone 0 50p
  end
  let vs = vecmax(v(vdd))
  let high = 0.9 * vs
  let low = 0.1 * vs

  foreach client $clients

    * Edges of a signal are taken with hysteresis: up when it rises through 90 % of VDD
    * from under 10 %, down when it falls through 10 % from over 90 %. A runt pulse
    * is no edge. The crossings are counted on the samples first, so that no meas
    * below looks for one that is not there.
    foreach name req ack out_req out_ack
      set signal = $name$client
      let wave = v($signal)
      let points = length(wave)
      let above = wave gt high
      let below = wave lt low
      let step = above[1,points - 1] - above[0,points - 2]
      let nrise = floor(mean((step + abs(step)) / 2) * (points - 1) + 0.5)
      let step = below[1,points - 1] - below[0,points - 2]
      let nfall = floor(mean((step + abs(step)) / 2) * (points - 1) + 0.5)
      let rises = vector(nrise + 1)
      let falls = vector(nfall + 1)
      let k = 0
      while k lt nrise
        let nth = k + 1
        meas tran crossing when v($signal)=$&high rise=$&nth > /dev/null
        let rises[k] = crossing
        let k = k + 1
      end
      let k = 0
      while k lt nfall
        let nth = k + 1
        meas tran crossing when v($signal)=$&low fall=$&nth > /dev/null
        let falls[k] = crossing
        let k = k + 1
      end

      * alternate the two lists, from the level at the start
      let ups = vector(nrise + 1)
      let downs = vector(nfall + 1)
      let nup = 0
      let ndown = 0
      let level = 0
      if wave[0] gt high
        let level = 1
      end
      let last = -1
      let i = 0
      let j = 0
      let going = 1
      while going = 1
        let going = 0
        if level = 0
          while i lt nrise
            let at = rises[i]
            let i = i + 1
            if at gt last
              let ups[nup] = at
              let nup = nup + 1
              let last = at
              let level = 1
              let going = 1
              break
            end
          end
        else
          while j lt nfall
            let at = falls[j]
            let j = j + 1
            if at gt last
              let downs[ndown] = at
              let ndown = ndown + 1
              let last = at
              let level = 0
              let going = 1
              break
            end
          end
        end
      end
      let up_$name = ups
      let down_$name = downs
      let nup_$name = nup
      let ndown_$name = ndown
    end

    * A token counts when the client's req up, ack up, req down and ack down come in
    * that order, after the last token's ack down, and the output channel has made
    * out_req up, out_ack up, out_req down and out_ack down in order, with out_req up
    * between this token's ack up and the next one's. Counting stops at the first
    * token that misses an edge or has one out of order.
    let k = 0
    let going = 1
    while going = 1
      let going = 0
      let have = (k lt nup_req) * (k lt ndown_req) * (k lt nup_ack) * (k lt ndown_ack)
      let have = have * (k lt nup_out_req) * (k lt ndown_out_req)
      let have = have * (k lt nup_out_ack) * (k lt ndown_out_ack)
      if have = 1
        let ru = up_req[k]
        let au = up_ack[k]
        let rd = down_req[k]
        let ad = down_ack[k]
        let ou = up_out_req[k]
        let ku = up_out_ack[k]
        let od = down_out_req[k]
        let kd = down_out_ack[k]
        let order = (ru lt au) * (au lt rd) * (rd lt ad)
        let order = order * (au lt ou) * (ou lt ku) * (ku lt od) * (od lt kd)
        let next = k + 1
        if next lt nup_req
          let order = order * (ad lt up_req[next])
        end
        if next lt nup_ack
          let order = order * (ou lt up_ack[next])
        end
        if next lt nup_out_req
          let order = order * (kd lt up_out_req[next])
        end
        if order = 1
          let k = k + 1
          let going = 1
        end
      end
    end
    echo block: run $run, client $client, $&k full cycles

    * cycle time from the second counted request to the last
    let index = $client - 1
    if k gt 2
      let final = k - 1
      let period = (up_req[final] - up_req[1]) / (k - 2) * 1e9
      if $run = 0
        let const.competing_ns[index] = period
        let const.timed[index] = 1
      else
        let const.alone_ns[index] = period
        let const.alone_timed[index] = 1
      end
    end
    if $run = 0
      let const.cycles[index] = k
    end
  end
  destroy all
end

* figures
let count = cycles[0]
echo client1_cycles = $&count
let count = cycles[1]
echo client2_cycles = $&count
if alone_timed[0] = 1
  let period = alone_ns[0]
  echo client1_alone_ns = $&period
end
if alone_timed[1] = 1
  let period = alone_ns[1]
  echo client2_alone_ns = $&period
end
if timed[0] = 1
  let period = competing_ns[0]
  echo client1_competing_ns = $&period
end
if timed[1] = 1
  let period = competing_ns[1]
  echo client2_competing_ns = $&period
end
.endc
.end
