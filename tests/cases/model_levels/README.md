# Model and transistor codes at the 32 DC levels

Both files are copied, unchanged, from a run of the model bench at tt (`signoff sim signoff/khuta.toml model --corner tt`) on the DAC bench that sampled from its operating point: `model_tt.txt` is the run's `levels_codes.txt` and `transistor_tt.txt` its `converter/transistor_codes.txt`. The model's code differs by one at 14 of the 32 levels, in every case one nearer mid scale.
