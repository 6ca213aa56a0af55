# Design failures met on the way

Each entry: symptom, cause, fix. Runs named are `signoff sim signoff/cupram.toml BENCH --corner C`
unless another command is given.

