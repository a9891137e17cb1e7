* Prescaler testbench harness

.include circuit/prescaler.spice
.include bench/trim.spice
* trap at 3e-4 gives the figures of gear at 1e-4 at tt in less than half the time
* (doc/tolerance.md); bench/exact.spice holds gear at 1e-4 for a bench that disagrees
* Every deck that includes this one puts its pwl corners and stop times at odd multiples
* of 10 ps, off trap's 20 ps step lattice. A corner on the lattice is reached about
* 1e-20 s short, and the step of that length that follows stops the run with "timestep
* too small" (function, mc and core_div did at ss).
.options method=trap
.options reltol=3e-4

* supplies: the IP, its flip-flop load and the bench's drivers apart
Vdd vdd 0 {vdd}
Vff vff 0 {vdd}
Vdrv vdrv 0 {vdd}

* input from a 50 ohm source; each deck drives emf at source_gain times the pin amplitude
* The buffer pulls the pin's peak 0.5 to 1.6 % below the emf, by a share that moves with the
* corner and the frequency, so the gain is set for each corner_id from the least ratio over
* the band with /5 locked (make source-gain). The buffer's kick-back moves with the modulus
* and the phase too, so a bench's pin reads within about 0.6 % of the stated amplitude
* (298.3 to 301.4 mV in the CI run of 71e8d66). Every bench prints vpin_mv.
.include bench/source_gain.spice
Rsource emf pin_in 50

* reference current drawn out of IREF
Iref iref 0 10u

* static and control pins through kit inverters, for real edges
Vtrim2 trim2_req 0 {trim2 * vdd}
Vtrim1 trim1_req 0 {trim1 * vdd}
Vtrim0 trim0_req 0 {trim0 * vdd}
Vreset reset_req 0 pwl(0 0 0.51n 0 0.55n {vdd})
Xdrv_t2a trim2_b trim2_req vdrv 0 sg13g2_inv_1
Xdrv_t2b trim2 trim2_b vdrv 0 sg13g2_inv_1
Xdrv_t1a trim1_b trim1_req vdrv 0 sg13g2_inv_1
Xdrv_t1b trim1 trim1_b vdrv 0 sg13g2_inv_1
Xdrv_t0a trim0_b trim0_req vdrv 0 sg13g2_inv_1
Xdrv_t0b trim0 trim0_b vdrv 0 sg13g2_inv_1
Xdrv_ena en_b en_req vdrv 0 sg13g2_inv_1
Xdrv_enb en en_b vdrv 0 sg13g2_inv_1
Xdrv_mca mc_req_b mc_req vdrv 0 sg13g2_inv_1
Xdrv_mcb mc_d mc_req_b vdrv 0 sg13g2_inv_1
Xdrv_rsa reset_b_b reset_req vdrv 0 sg13g2_inv_1
Xdrv_rsb reset_b reset_b_b vdrv 0 sg13g2_inv_1

* the IP
Xdut pin_in out mc en trim2 trim1 trim0 iref vdd 0 prescaler

* modulus-control flip-flop of the swallow counter, clocked by OUT
Xff mc mc_n out mc_d reset_b vff 0 sg13g2_dfrbp_1
