# Design notes

The PLL follows the DCO study cited in the specification, "Analysis on Influence of Capacitor Switching in Digitally-Controlled Oscillator Using Behavior-Level Simulation" (IEICE Transactions A, 2011), in its modulator, its unit bank with DWA and its retimed bank switching. This note lists where we depart from that study and why.

## Changes from the study

| Study (sections 2 to 5) | This design | Reason |
|---|---|---|
| Behavioural negative resistance with a current limit | nMOS cross-coupled pair with a mirrored tail of about 3 mA, the coil's centre tap at vdd | a transistor core that starts at the slow corner and keeps every device under 1.95 V at the fast one |
| Ideal unit capacitors of 10 fF, mismatch drawn from a distribution | kit MIM units with nMOS switches. Fine units sit behind a MIM divider | a fine unit must move the tank by about 0.6 fF per side, which is below the smallest MIM |
| 2.4 GHz from a divide-by-4 clock | 3.2 GHz from 100 MHz by 32 | the transmitter's half-rate clock |
| Modulator clocked at DCO/4 | modulator, LFSR and DWA clocked by ckv32 (DCO/32) | synthesised sky130hd logic stops near 125 MHz |
| Fine unit of any size | at most 0.5 MHz a unit at every corner over 3.12 to 3.28 GHz | the slower modulator clock leaves more quantisation noise in band |
| Integer code alone sets the coarse frequency | a 9-bit binary coarse bank, set by band search and then held | the fine range is only about 3.5 MHz, and the corners move the tank by hundreds of megahertz |
| Thermometer encoder from a 4-bit code, then DWA or CLA | DWA only, over 16 units, counts 0 to 16 | the study found DWA spreads the mismatch spur into the shaped noise, where CLA does not |
| Third-order modulator of the cited form | the same NTF, realised as three integrators with coefficients 2, 1.5 and 0.4 in integer arithmetic scaled by ten | the NTF is then exactly the stated one, with no rounded coefficient |
| Period-31 LFSR on the fraction LSB | the same, added one LSB below the 7-bit fraction | it removes the eight-cycle tone at code 0.5, at a mean offset of half an LSB |
| Bank switched on a delayed divided clock | retime block of 16 TSPC flops on a delayed ckv32 | the bank then moves at a fixed point of the tank swing |

## Divider restart

The plan held the divider in a forced state during restart. A state forced at an arbitrary phase shortens whichever level it interrupts, so a runt on ckv32 cannot be ruled out that way. Instead, while `restart` is high the chain keeps counting and parks at state 28 (q4 to q0 = 11100) with q0 held low, which only stretches levels. The snapshot drops `restart` for the one DCO cycle after the third ck_div edge that follows REF, and q4 rises on the 29th DCO edge after that, one ripple delay after the next REF edge. While `arm` is high the divider is held 0 to 31 cycles the first time and 0 to 1 cycles at each later REF edge, so the sequencer must hold `arm` for at least two reference cycles and drop it just after a REF edge, and it must ignore the snapshot word while the chain is parked.

## Loop gains

The loop is a bang-bang PI loop. One fine unit (0.39 to 0.42 MHz at tt) moves the ckv32 phase by 1.2 to 1.3 ps per reference cycle, and the path from the phase detector to the bank takes two ckv32 cycles (one in the logic, one in the retime flops). We chose the gains on a cycle-by-cycle phase model with the exact modulator before the circuits existed. The acquisition gear uses a proportional step of 2 units and an integral step of 1/32 unit, so a 30 ps phase error closes in about ten cycles. After 16 cycles the gear shifts to 1/4 unit and 1/64 unit. In that model every start from 30 to 40 ps of phase, 0.3 unit of frequency and a fine gain from 0.34 to 0.47 MHz settled to 7.3 ps peak to peak at most over the last 20 of 51 cycles. A first transistor run with a fine-gear step of 1/2 unit (CI's sign-off run of commit c0eb666, schematic) settled to 9.8 ps at tt and 13.1 ps at ss_hot, about twice the model's figure, so the step was halved. These are first-cut gains for the transistor loop. The fine gear's bandwidth and peaking are judged on the edge-by-edge model once it exists.

On transistors the phase settles about 10 ps from where the 0.9 V crossings of REF and ckv32 coincide, because the sense-amplifier flop's decision point depends on the slope of the divider's heavily loaded q4 edge. A static offset of this kind moves no row, but the loop bench reports its start error from the settled phase rather than from zero for that reason.

The gear shifts on a cycle count in this version. The lock detector, band search and sequencer come later.

## Rules for parts not built yet

These rules come from the design review and must hold when the parts are built.

- The sequencer asserts the ckv32-domain reset before it arms a divider restart and releases it only after the restart, so a short ckv32 pulse can never reach a running flop. The logic bench must include this sequence.
- Lock clears when the PD run length exceeds the fine gear's limit, or when the tuning word sits at a clamp for 64 cycles, as well as on a summed count off by more than 2.
- A unit-weighted tracking bank is stepped before the mean fine code nears 4 or 11, so that lock holds through self-heating after power-up. Band confirmation alone cannot give that margin.
- During acquisition the band is judged only once the PD output has begun to alternate, so that slewing after a restart is not taken for a wrong band.
