# biaxial-sampler

biaxial-sampler is a two-channel time-interleaved sample-and-hold in SKY130 for the baseband ADC of a duty-cycled radio receiver. It samples a 0.8 Vpp differential input at 40 MS/s on two channels, or at 20 MS/s on channel A alone, and wakes from power-down fast enough for the radio to sleep between packets. Each channel is a cross-coupled, offset-compensated reset-opamp sample-and-hold after the low-voltage front end of Sin, U and Martins (1.2 V time-interleaved pipelined ADC, IET Circuits, Devices & Systems, 2009, section 3.1). A SystemVerilog controller sequences wake-up and runs inside the ngspice transient through d_cosim.

```
 inp,inn ──┬── R ─ vx_a ── channel A (C1, C2 crossed, C3, OTA, SC CMFB) ── outap,outan ── next stage
           └── R ─ vx_b ── channel B                                    ── outbp,outbn ── next stage
 clk ── kit clock gate (en) ── kit clock buffer ─┬─ phase_gen A ─ φ1e φ1 φ2 s1 ─► channel A
                                                 └─ phase_gen B ─ φ1e φ1 φ2 s1 ─► channel B
 en ── kit buffer ── bias_en ─► bias_gen (constant-gm, start-up, references Vr, Vg) ── bias_ok
 bias_en, speed, gated clk, bias_ok ── controller (d_cosim) ── sel, run, valid ── kit buffers
```

RESULTS_TABLE

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.25 to 1.45 V |
| inp, inn | input | 0.8 Vpp differential at 0.25 V common mode. In power-down each side sees R + R_on (about 2 kΩ) to ground through each channel |
| clk | input | Clock at the aggregate rate (40 or 20 MHz), 50% duty |
| en | input | Static. Low is power-down. It resets the controller and stops the internal clock |
| speed | input | Static. High is 40 MS/s on both channels, low is 20 MS/s on channel A |
| outap, outan, outbp, outbn | output | Held outputs of channels A and B, mid-supply common mode in hold, for a next stage of 0.5 pF per side |
| valid | output | High once every following sample is within 0.1% of its settled value. It rises on a falling clk edge, and the first falling clk edge after it always ends a track of channel A |

The held value is the differential output at the end of hold minus the differential output at the end of the reset that came before it. The next stage takes CL times that difference as charge, so offset, gain and SNDR are all quoted on the held value.

## Using it

The project needs the tools of the machine it was built on: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, builds the controller, runs the whole sampler at typical (40 MS/s, 9.375 MHz full-scale input), prints SNDR, power and the other sample40 figures, and writes build/sample40_tt.png |
| `make test` | Runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/ |

`signoff run signoff/sampler.toml` judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of figures not yet met and parts not yet built, which CI prints. CI (`.ci/run`) also prints the CPU time of each bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE: sh_ota, sh_cmfb, sh_channel, bias_gen, phase_gen, the controller's d_cosim wrapper and the top level biaxial_sampler |
| rtl/ | The controller in SystemVerilog, its self-checking testbench and make rules |
| benches/ | Plain ngspice decks, one a bench, and their shared loads and harness |
| sampler/ | Measurements on the decks' waveforms (held values, spectra, settling, floating nodes), run after each deck |
| signoff/ | The sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| tests/ | pytest tests of the measurements, and planted faults |
| doc/ | Design review, datasheet notes and one note per design failure met |
