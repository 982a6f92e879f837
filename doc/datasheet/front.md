# biaxial-sampler datasheet

biaxial-sampler is a two-channel time-interleaved sample-and-hold in SKY130, the front end of the baseband ADC in a duty-cycled radio receiver. It samples a 0.8 Vpp differential input at 40 MS/s with both channels taking turns, or at 20 MS/s on channel A alone, and it wakes from power-down within a microsecond so that the radio can sleep between packets.

Each channel is a cross-coupled, offset-compensated reset-opamp sample-and-hold ("1.2-V, 10-bit, 60-360 MS/s time-interleaved pipelined analog-to-digital converter in 0.18 um CMOS with minimised supply headroom", Sin, U and Martins, section 3.1). In track the input reaches the channel through a 2 kOhm resistor per side and is sampled on C1 against the reference Vr, while the OTA is reset in unity gain and stores its offset on C2. In hold a switch (S1) grounds the resistor's far end, C1 joins the OTA's virtual ground and its charge moves to the feedback capacitor C3. C2 now hangs from the other half's input node and cancels the share of the input that R and S1 leave there. C1, C2 and C3 are 0.5 pF each per side, and every switch is a low-threshold NMOS near ground. The OTA is a single-stage current-mirror amplifier with a switched-capacitor common-mode loop.

The held value is the differential output at the end of hold minus the differential output at the end of the reset before it. The next stage takes C_L times that difference as charge, so the OTA's offset drops out, and every gain, offset and SNDR figure below is taken on the held value. The drawn channel still adds an offset of its own, the same in both channels (13.0 and 12.9 mV on average at tt in the offset bench of {{run}}), which the next stage must accept.

A bias generator (constant-gm core with start-up) feeds both channels and makes Vr and one Vg for each channel, and it raises bias_ok once the bias runs and the supply is high enough. Each channel's clock phases come from its own phase generator of kit logic cells, which gates the common clock with the channel's select and run signals. A SystemVerilog controller sequences the wake-up and raises valid. It is simulated from its RTL inside the ngspice transient (through d_cosim), and its routed netlist is timed at the kit's slow and fast corners. One channel is drawn, and the sign-off benches simulate both channels from its extraction.

## Pins

The ports are those of the top-level subcircuit biaxial_sampler.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.25 to 1.45 V |
| vss | supply | Ground |
| inp, inn | input | Differential input, 0.8 Vpp at a common mode of 0.25 V |
| clk | input | Clock at the aggregate rate, 40 MHz with speed high and 20 MHz with speed low, 50% duty, rail to rail |
| en | input | Static enable. Low is power-down, which stops the internal clock and resets the controller |
| speed | input | Static. High is 40 MS/s on both channels, low is 20 MS/s on channel A |
| outap, outan | output | Held output of channel A |
| outbp, outbn | output | Held output of channel B |
| valid | output | High once every following sample of the running channels is within 0.1% of its settled value |

## Operating conditions

| Parameter | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| Supply (vdd) | 1.25 | 1.35 | 1.45 | V |
| Temperature | 0 | 27 | 70 | C |
| Input swing, differential | | 0.8 | | Vpp |
| Input common mode | | 0.25 | | V |
| Source resistance, each side (as simulated) | | 100 | | Ohm |
| Load on each output (next stage, MIM) | | 0.5 | | pF |
| Clock edges (as simulated, through 50 Ohm) | | 0.1 | | ns |

The sign-off corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, high resistors and capacitors), ss_hot (1.25 V, 70 C, high) and ff_hot (1.45 V, 70 C, low). The outputs are meant to hold at a mid-supply common mode, but at tt and the slow corners they sit lower, and the next stage must accept that. At tt the hold common mode was {{sample40/tt:hold_cm_a_mv|.0f}} mV, {{sample40/tt:hold_cm_error_mv|.0f}} mV below vdd/2, in the sample40 bench of {{run}}.

## Modes

| en | speed | clk | Mode |
|---|---|---|---|
| low | either | either | Power-down. The bias is off, the clock is stopped at the pin, both channels are idle with every node at a rail, and valid is low |
| high | high | 40 MHz | 40 MS/s. The channels take turns, channel A first after valid |
| high | low | 20 MHz | 20 MS/s on channel A. Channel B is idle and sees no clock edge |

A channel samples on the falling edge of clk that ends its track. In 40 MS/s mode a channel tracks for about 12 ns of its own clock cycle and holds for about 37 ns, and in 20 MS/s mode channel A tracks and holds for about 24 ns each. A change of speed while en is high drops valid and restarts the wake-up sequence.

## Wake-up

The sequence after en rises, with the times of the wake bench at ss_cold in {{run}}:

1. en reaches the bias generator through a kit buffer, and the clock gate at the pin starts passing clk.
2. The bias generator starts, and bias_ok rises once the core current, the headroom of the input pair and the switches, and the supply all read good. On a supply ramp with en high, bias_ok also waits until the supply has stopped rising faster than about 0.05 V/us, and for the supply level. On the 1 ms ramp of the startup benches of {{run}} it rose at {{startup_slow/ff_hot:bias_ok_vdd_mv|.0f}} mV at ff_hot and at {{startup_slow/ss_cold:bias_ok_vdd_mv|.0f}} mV at ss_cold, where the headroom detector sets it. Device mismatch spreads the level by about 22 mV (one sigma), and on fast silicon at 1.25 V its mean plus three sigma stays below the minimum supply (rows bias_ok_low_supply and bias_ok_level_spread below). bias_ok falls again 25 to 35 mV below the level at which it rose.
3. The controller is held in reset while en and bias_ok are not both high. After the reset is released through two flip-flops, the channels start running 100 ns later, and valid rises 400 ns after that (4 and 16 clock cycles at 40 MS/s, 2 and 8 at 20 MS/s). valid rises on a falling clock edge that hands the next track to channel A.
4. At ss_cold the first sample within 0.1% of its settled value came {{wake/ss_cold:en_time_ns|.0f}} ns after en, and valid rose {{wake/ss_cold:en_valid_ns|.0f}} ns after en, {{wake/ss_cold:en_margin_ns|.0f}} ns after that sample.

valid falls as soon as en falls. After a supply ramp with en high the first valid sample was within {{wake/ff_hot:ramp_slow_valid_error_pct|.4f}}% of its settled value at ff_hot and {{wake/tt:ramp_slow_valid_error_pct|.4f}}% at tt on the wake bench's 10 us ramp, and within {{wake_ramp/ff_hot:valid_error_pct|.1e}}% at ff_hot after a 0.1 us ramp. The slew detector adds about 0.4 to 1.1 us after the end of a 10 us ramp and 0.8 to 1.6 us after a 0.1 us ramp. On a ramp much slower than 10 us (1 ms) the slew stays below the detector's threshold, so valid comes about 0.5 us after the supply passes the level threshold, while the supply still rises. No bench measures the held value on such a ramp.

## Input load

The input is not a high-impedance port. Each side sees R plus S1 (2 kOhm and about 50 Ohm) to ground through every channel that holds or is idle. While the sampler runs, one channel holds or is idle while the other tracks, so at the sampling instant each side sees about 2 kOhm to ground, with the tracking channel's C1 (0.5 pF) behind R. In power-down both channels are idle and each side sees about 1 kOhm to ground. The source resistance and this load form a divider, so the held value falls short of the source voltage. With 100 Ohm per side the held value of a 0.4 V full-scale step reads {{settle/ss_cold:final_mv|.0f}} mV, about 5% low, in the settle bench at ss_cold of {{run}}. The source must also drive this load, about 0.2 mA into each side at full scale while the sampler runs. In power-down a source that keeps its 0.25 V common mode drives about 0.25 mA into each side through the two channels' resistors, and that current is not part of the sampler's own supply current. Both figures follow from R and are not simulated.
