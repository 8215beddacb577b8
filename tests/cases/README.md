# Test inputs

Every `.raw` file named below is generated: the test session runs `make_cases.py --out` into a temporary folder, so no raw file is committed. `make_cases.py` runs ngspice on the deck
of the same stem (`.sp`, with `slew_body.inc` for the four slew decks) in a
temporary folder and copies the raw files back. The decks hold only ideal
elements (sources, resistors, capacitors, controlled and behavioural
sources), so the known answers below follow from their parameters alone.
The first line of each raw file, its `Title:`, names the generator.

Regenerate with `python3 tests/cases/make_cases.py` (needs ngspice on PATH);
name decks to run only those, for example
`python3 tests/cases/make_cases.py loop.sp slew.sp`.

| File | Written by | Holds | Known answer |
|---|---|---|---|
| `fmt_bin.raw` | `formats.sp` | binary; a transient plot, then an AC plot (complex) of an RC low-pass, R = 1 kOhm, C = 1 nF | `v(out)` = 1 / (1 + j 2 pi f R C); `v(in)` = the PWL source |
| `fmt_ascii.raw` | `formats.sp` | the same two plots in ASCII | the same values, to 15 digits |
| `batch.raw` | `batch.sp` (`ngspice -b -r`) | binary; AC, operating point and transient plots, padded `No. Points` | as above |
| `loop.raw` | `loop.sp` | AC, five complex vectors: `frequency`, `tdm`, `hcm`, `ycm_vcm`, `ycm_both`, read by the raw-file tests | `tdm` = 1000 / (1 + jf/10 kHz); the other vectors are single-pole and two-pole transfers of the deck's sources |
| `slew.raw` | `slew.sp` | transient: `vid`, `vod_boost`, `vod_tied`, `vcm_boost`, `vline_p`, `vline_n`, `i_tie_p`, `i_tie_n`, `i_tied`, `i_boost` | boosted slew 12 V/us after the rising input edge and 10 V/us after the falling one, settling in 79.97 ns and 95.97 ns; tied slew 2.5 and 3 V/us, settling in 383.86 ns and 319.89 ns; tie currents peak at 2 uA (`i_tie_p`) and 3 uA (`i_tie_n`); the tied supply current rises from 100 uA to 110 uA (10 %); the working supply current idles at 100 uA and ramps to 400 uA over 210-220 ns, then from 130 uA to 400 uA over 1210-1240 ns, reaching 90 % of its rise 18.5 ns and 36.5 ns after the edges; `vcm_boost` starts at 0.65 V, idles at 0.6 V from 50 ns, dips 25 mV after the rising edge and rises 10 mV after the falling one; the lines idle at 0.3 V (`vline_n` at 0.35 V after the first step), `vline_n` rises 200 mV after the rising edge, `vline_p` 150 mV after the falling one, and the opposite line `vline_p` 20 mV after the rising edge only |
| `slew_notie.raw` | `slew_notie.sp` | as `slew.raw` | as `slew.raw`, but no current in `i_tie_n`, and the tied supply current rises 50 % |
| `slew_idle.raw` | `slew_idle.sp` | as `slew.raw` | as `slew.raw`, but the tied loop idles at 150 uA against the working loop's 100 uA and its supply current bumps by 10 uA; `vcm_boost` dips 5 mV and rises 15 mV; `vline_n` rises 120 mV after the rising edge, `vline_p` 180 mV after the falling one, and the opposite line `vline_n` 30 mV after the falling edge only |
| `slew_burst.raw` | `slew_burst.sp` | as `slew.raw` | as `slew.raw`, but a late burst, flat from 640 to 660 ns after each edge, overshoots the step by 5 % and 2 % in `vod_boost` and by 1 % and 3 % in `vod_tied` (after the rising and the falling edge); the 10 to 90 % slopes are the ramps' (12 and 10 V/us, 2.5 and 3 V/us) in every slew case |
| `settle.raw` | `settle.sp` | transient: `vid`, `vod` | settling to 0.5 % in 0.72/5 us + 16 ns ln 20 = 191.93 ns after the rising input edge, and 288 ns + 32 ns ln 20 = 383.86 ns after the falling one |
| `hd3.raw`, `hd3_half.raw` | `hd3.sp` | transient: `v(outp)`, `v(outn)`, `v(sp)`, `v(sn)` over 12 us at 1 ns and 0.5 ns steps | a 0.8 Vpp differential 1 MHz source and an inverting output at -0.1 dB with HD2 -90 dBc, HD3 -60 dBc, HD5 -80 dBc and HD7 -100 dBc, after a 37 MHz kick that dies out within 1 us; `hd3_half.raw` holds HD3 at -60.3 dBc |

Damaged files (truncated, garbled headers, NaN values) are not stored: the
tests make them from these files in temporary folders.

The two model parameter files are copied from the run folders of `signoff sim signoff/ota.toml model --corner CORNER --out build/signoff/model_CORNER` (`model_parameters.json`, written by `benches/model.py` on the extracted layout of the circuit with the regulated input tail); the test types in the network resistor of the same run (`components.raw`). At ss_cold the settling test is a listed miss (`signoff/pending`): a 5 % move of cc moves the model's settling by 15.6 %.

| File | Written by | Holds | Used for |
|---|---|---|---|
| `model_ff_cold.json` | `benches/model.py` at ff_cold | the model's parameters; network resistor 17.25 kOhm | settling sensitivity of the model (DR9) |
| `model_ss_cold.json` | `benches/model.py` at ss_cold | the model's parameters; network resistor 21.07 kOhm | settling sensitivity of the model (DR9) |
