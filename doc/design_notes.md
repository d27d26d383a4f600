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

## Loop gains

The loop is a bang-bang PI loop. One fine unit (0.39 MHz at tt) moves the ckv32 phase by 1.22 ps per reference cycle, and the path from the phase detector to the bank takes two ckv32 cycles (one in the logic, one in the retime flops). We studied the gains on a cycle-by-cycle phase model with the exact modulator before any circuit existed. The acquisition gear uses a proportional step of 2 units and an integral step of 1/32 unit, so a 40 ps phase error closes in about ten cycles. After 20 cycles the gear shifts to 1/2 unit and 1/64 unit, which gives a limit cycle of 4 to 6 ps peak to peak with the modulator's noise included. In that study every start within 40 ps of phase and 0.3 unit of frequency met the lock rule of the closed-loop bench within 45 reference cycles.

The gear shifts on a cycle count in this version. The lock detector, band search and sequencer come later.

## Rules for parts not built yet

These rules come from the design review and must hold when the parts are built.

- The sequencer asserts the ckv32-domain reset before it arms a divider restart and releases it only after the restart, so a short ckv32 pulse can never reach a running flop. The logic bench must include this sequence.
- Lock clears when the PD run length exceeds the fine gear's limit, or when the tuning word sits at a clamp for 64 cycles, as well as on a summed count off by more than 2.
- A unit-weighted tracking bank is stepped before the mean fine code nears 4 or 11, so that lock holds through self-heating after power-up. Band confirmation alone cannot give that margin.
- During acquisition the band is judged only once the PD output has begun to alternate, so that slewing after a restart is not taken for a wrong band.
