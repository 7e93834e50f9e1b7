# Model records

Written by `make model-records` from the block runs in build/model_records/spec/model_blocks. Every figure is the Python model's,
from 1000 model runs at each corner, with its parameters pooled over that corner's block runs.
The calibrated offset counts quantization alone, with every comparator decision taken as exact.

| Corner | Block runs | Unit sigma | Untrimmed offset | Trim step | Model runs | RMS INL, mean | Worst INL, median | Worst INL, 99.9th percentile | Calibrated offset, sigma | Calibrated offset, largest |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 0.388 % | -0.72 +- 1.07 mV | 0.838 mV | 1000 | 0.0341 LSB | 0.0642 LSB | 0.1338 LSB | 0.242 mV | 0.418 mV |
| ff_hot | 20 | 0.388 % | -0.82 +- 1.05 mV | 0.881 mV | 1000 | 0.0317 LSB | 0.0600 LSB | 0.1293 LSB | 0.251 mV | 0.441 mV |
| fs_hot | 20 | 0.388 % | -0.61 +- 1.06 mV | 0.872 mV | 1000 | 0.0339 LSB | 0.0645 LSB | 0.1318 LSB | 0.259 mV | 0.436 mV |
| ss_cold | 20 | 0.388 % | -0.69 +- 1.08 mV | 0.825 mV | 1000 | 0.0385 LSB | 0.0713 LSB | 0.1409 LSB | 0.243 mV | 0.413 mV |
