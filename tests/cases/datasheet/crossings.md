# Crossings

## Figures

| Figure | Unit | ss_hot_high | ff_cold_high |
|---|---|---|---|
| 5 MHz code (`tune.code5`) |  | 88 | 82 |
| wake-up to 1% (`wakeup.wake_us`) | us | 1.447 | 1.629 |
| bias start (`bias.start_us`) | us | 0.0579 | 0.02336 |

## Rows
