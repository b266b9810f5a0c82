# Design notes

Each note records a design failure met while ARUWA was designed, with its cause and the fix. Notes on the
first circuit end with what the repaired design does instead.

| note | row or part |
|---|---|
| [coil-model.md](coil-model.md) | the coil model, M1's bias |
| [follower-gate-at-vdd.md](follower-gate-at-vdd.md) | headroom, aruwa_buffer, the follower's gate bias |
| [ss-hot-rows.md](ss-hot-rows.md) | s21_band, nf_band, on the schematic |
| [layout-parasitics.md](layout-parasitics.md) | s21_band on the extracted cells, aruwa_stage, aruwa_buffer, the DAC as the follower's sink |
| [trim-reach.md](trim-reach.md) | trim_code, trim_reach, trim_steps, aruwa_dac |
| [follower-span.md](follower-span.md) | follower_span, the follower's block bench |
| [isolated-follower.md](isolated-follower.md) | aruwa_buffer's isolated p-well, the wells' junctions in aruwa_core |
| [model-fold-shape.md](model-fold-shape.md) | the behavioural model's fold, model_agreement |
| [model-tone-from-zero.md](model-tone-from-zero.md) | the model bench's single tones, iip3 |
| [model-follower-in-situ.md](model-follower-in-situ.md) | the behavioural model's cubic terms, iip3 |
| [model-false-operating-point.md](model-false-operating-point.md) | the behavioural model's cubic terms, model_agreement |
| [dac-follower-fault.md](dac-follower-fault.md) | the DAC or follower fault, iip3 |
| [two-tone-settling.md](two-tone-settling.md) | the transistors' two tones, `make two-tone` |
| [gain-short-of-target.md](gain-short-of-target.md) | s21_band, first circuit |
| [noise-at-ss-hot.md](noise-at-ss-hot.md) | nf_band, first circuit |
| [ce-at-y-flattened-the-top.md](ce-at-y-flattened-the-top.md) | Ce, the fold |
| [trim-span.md](trim-span.md) | trim_span, the DAC's base |
| [dac-output-resistance.md](dac-output-resistance.md) | aruwa_dac cells |
| [dac-reference-drain-voltage.md](dac-reference-drain-voltage.md) | aruwa_dac reference |
| [dac-replica-length.md](dac-replica-length.md) | aruwa_dac replicas, first circuit |
| [dac-generator-pmos-pins.md](dac-generator-pmos-pins.md) | tools/gen_dac.tcl |
| [follower-gate-drive.md](follower-gate-drive.md) | aruwa_buffer, first circuit |
| [vb-mirror-length.md](vb-mirror-length.md) | vb replica, first circuit |
| [vb-replica-source-resistor.md](vb-replica-source-resistor.md) | vb replica, first circuit |
| [vg2-sink-mirror.md](vg2-sink-mirror.md) | aruwa_bias, vg2 replica |
| [reference-self-start.md](reference-self-start.md) | startup, the fault startup_disconnected |
| [reference-supply-dependence.md](reference-supply-dependence.md) | aruwa_bias reference |
| [startup-stuck-at-cold.md](startup-stuck-at-cold.md) | startup at ss_cold |
| [startup-release-at-cold.md](startup-release-at-cold.md) | startup_release, s21_band at ss_cold, the cold boost of iref |
| [function-tone-sampling.md](function-tone-sampling.md) | function bench |
