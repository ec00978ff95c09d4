# Model sweep

This page is written by `make model-sweep` (gelpatch/model_sweep.py) from its runs, and is not edited by
hand. Every figure on it comes from the model, fed by the block benches of the model bench at each corner
(tt, ss_cold, ff_hot). No figure here is from a whole-circuit transistor run.

At each point the model's loop runs 96 periods from reset, and the output is then balanced at the code
where it locked. The fixed-delay columns hold the line at the baseline delay instead, the delay at the
code that the loop holds at tt, 4 V peak and the range's nominal load, which a rectifier without the loop
would be trimmed to once: 64.69 ns in the full range and 61.53 ns
in the light range. The load is a resistor, set from the benches' estimate of the output at the nominal load,
so the current printed is what it draws at the balance.

## Efficiency over load, 4 V peak, full range

| Corner | EMF peak (V) | Load (mA) | Output (V) | Code | Lock (cycles) | Efficiency (%) | Reverse charge (%) | Fixed delay: efficiency (%) | Fixed delay: reverse charge (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.0 | 0.58 | 3.479 | 79 | 39 | 62.2 | 15.88 | 62.5 | 15.35 |
| tt | 4.0 | 1.13 | 3.385 | 79 | 39 | 75.0 | 11.38 | 75.0 | 10.98 |
| tt | 4.0 | 2.20 | 3.305 | 80 | 39 | 84.9 | 6.59 | 84.9 | 6.61 |
| tt | 4.0 | 5.16 | 3.101 | 80 | 37 | 90.3 | 3.03 | 90.3 | 3.04 |
| tt | 4.0 | 9.97 | 2.994 | 80 | 37 | 91.7 | 1.11 | 91.7 | 1.11 |
| tt | 4.0 | 11.95 | 2.991 | 80 | 37 | 91.7 | 0.90 | 91.7 | 0.90 |
| ss_cold | 4.0 | 0.58 | 3.486 | 63 | 39 | 64.3 | 17.16 | 64.6 | 13.97 |
| ss_cold | 4.0 | 1.11 | 3.336 | 63 | 39 | 75.9 | 11.66 | 76.1 | 10.03 |
| ss_cold | 4.0 | 2.17 | 3.262 | 63 | 39 | 85.2 | 6.84 | 85.9 | 6.13 |
| ss_cold | 4.0 | 5.12 | 3.076 | 63 | 41 | 90.3 | 3.09 | 90.7 | 2.84 |
| ss_cold | 4.0 | 9.94 | 2.985 | 63 | 37 | 91.9 | 1.09 | 92.1 | 1.08 |
| ss_cold | 4.0 | 11.93 | 2.985 | 63 | 37 | 91.9 | 0.90 | 92.1 | 0.88 |
| ff_hot | 4.0 | 0.58 | 3.513 | 90 | 41 | 58.0 | 14.85 | 57.6 | 15.16 |
| ff_hot | 4.0 | 1.14 | 3.423 | 90 | 37 | 72.0 | 10.77 | 71.7 | 10.99 |
| ff_hot | 4.0 | 2.22 | 3.340 | 90 | 41 | 82.9 | 6.58 | 82.4 | 6.52 |
| ff_hot | 4.0 | 5.20 | 3.123 | 90 | 41 | 89.2 | 2.97 | 88.9 | 3.00 |
| ff_hot | 4.0 | 10.02 | 3.008 | 90 | 37 | 90.9 | 1.14 | 90.7 | 1.14 |
| ff_hot | 4.0 | 11.87 | 2.972 | 90 | 37 | 90.7 | 0.95 | 90.4 | 0.96 |

## Efficiency over load, 4 V peak, light range

| Corner | EMF peak (V) | Load (mA) | Output (V) | Code | Lock (cycles) | Efficiency (%) | Reverse charge (%) | Fixed delay: efficiency (%) | Fixed delay: reverse charge (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.0 | 0.51 | 3.485 | 73 | 43 | 70.0 | 18.38 | 70.0 | 18.41 |
| tt | 4.0 | 0.99 | 3.389 | 73 | 37 | 80.1 | 13.31 | 80.1 | 13.37 |
| tt | 4.0 | 1.95 | 3.336 | 74 | 43 | 88.0 | 7.62 | 87.8 | 7.88 |
| tt | 4.0 | 4.59 | 3.139 | 74 | 37 | 91.5 | 3.60 | 91.5 | 3.64 |
| tt | 4.0 | 8.77 | 2.997 | 74 | 37 | 92.1 | 1.30 | 92.1 | 1.30 |
| tt | 4.0 | 10.52 | 2.997 | 74 | 37 | 91.9 | 1.09 | 91.9 | 1.09 |
| ss_cold | 4.0 | 0.50 | 3.386 | 57 | 43 | 71.0 | 18.59 | 72.0 | 16.10 |
| ss_cold | 4.0 | 0.97 | 3.326 | 57 | 39 | 80.7 | 13.46 | 80.9 | 11.02 |
| ss_cold | 4.0 | 1.89 | 3.230 | 57 | 39 | 87.5 | 7.82 | 87.9 | 6.82 |
| ss_cold | 4.0 | 4.49 | 3.068 | 57 | 39 | 91.0 | 3.64 | 91.1 | 3.32 |
| ss_cold | 4.0 | 8.67 | 2.962 | 57 | 39 | 92.1 | 1.27 | 92.1 | 1.23 |
| ss_cold | 4.0 | 10.39 | 2.961 | 57 | 39 | 91.8 | 1.06 | 91.8 | 1.02 |
| ff_hot | 4.0 | 0.52 | 3.540 | 85 | 43 | 66.1 | 18.21 | 64.5 | 17.30 |
| ff_hot | 4.0 | 1.01 | 3.451 | 85 | 37 | 77.5 | 13.13 | 77.0 | 12.43 |
| ff_hot | 4.0 | 1.95 | 3.334 | 85 | 39 | 85.9 | 7.66 | 84.8 | 7.50 |
| ff_hot | 4.0 | 4.62 | 3.157 | 85 | 39 | 90.5 | 3.58 | 90.0 | 3.61 |
| ff_hot | 4.0 | 8.81 | 3.011 | 85 | 39 | 91.2 | 1.33 | 90.7 | 1.33 |
| ff_hot | 4.0 | 10.39 | 2.960 | 85 | 39 | 90.7 | 1.09 | 90.1 | 1.09 |

## Efficiency over EMF peak, nominal load, full range

| Corner | EMF peak (V) | Load (mA) | Output (V) | Code | Lock (cycles) | Efficiency (%) | Reverse charge (%) | Fixed delay: efficiency (%) | Fixed delay: reverse charge (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 10.41 | 2.202 | 79 | 37 | 89.6 | 0.74 | 89.5 | 0.70 |
| tt | 3.5 | 10.17 | 2.602 | 79 | 39 | 91.0 | 0.91 | 91.0 | 0.90 |
| tt | 4.0 | 9.97 | 2.994 | 80 | 37 | 91.7 | 1.11 | 91.7 | 1.11 |
| tt | 4.5 | 9.96 | 3.431 | 80 | 37 | 92.4 | 1.32 | 92.4 | 1.32 |
| tt | 5.0 | 9.93 | 3.864 | 80 | 37 | 92.8 | 1.55 | 92.8 | 1.55 |
| ss_cold | 3.0 | 10.30 | 2.180 | 62 | 37 | 89.4 | 0.73 | 89.5 | 0.67 |
| ss_cold | 3.5 | 10.11 | 2.587 | 62 | 37 | 91.0 | 0.91 | 91.3 | 0.87 |
| ss_cold | 4.0 | 9.94 | 2.985 | 63 | 37 | 91.9 | 1.09 | 92.1 | 1.08 |
| ss_cold | 4.5 | 9.87 | 3.402 | 63 | 37 | 92.5 | 1.30 | 92.7 | 1.29 |
| ss_cold | 5.0 | 9.86 | 3.836 | 63 | 37 | 92.9 | 1.54 | 93.1 | 1.52 |
| ff_hot | 3.0 | 10.33 | 2.186 | 90 | 37 | 88.5 | 0.73 | 88.2 | 0.73 |
| ff_hot | 3.5 | 10.08 | 2.581 | 90 | 37 | 89.8 | 0.95 | 89.5 | 0.95 |
| ff_hot | 4.0 | 10.02 | 3.008 | 90 | 37 | 90.9 | 1.14 | 90.7 | 1.14 |
| ff_hot | 4.5 | 10.00 | 3.447 | 90 | 37 | 91.6 | 1.34 | 91.4 | 1.35 |
| ff_hot | 5.0 | 9.97 | 3.880 | 91 | 37 | 92.0 | 1.57 | 91.8 | 1.59 |

## Efficiency over EMF peak, nominal load, light range

| Corner | EMF peak (V) | Load (mA) | Output (V) | Code | Lock (cycles) | Efficiency (%) | Reverse charge (%) | Fixed delay: efficiency (%) | Fixed delay: reverse charge (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 1.00 | 2.454 | 73 | 37 | 81.9 | 9.67 | 81.9 | 9.67 |
| tt | 3.5 | 0.99 | 2.904 | 73 | 37 | 80.7 | 11.65 | 80.7 | 11.65 |
| tt | 4.0 | 0.99 | 3.389 | 73 | 37 | 80.1 | 13.31 | 80.1 | 13.37 |
| tt | 4.5 | 0.99 | 3.865 | 73 | 43 | 79.3 | 14.40 | 79.3 | 14.42 |
| tt | 5.0 | 0.99 | 4.331 | 74 | 43 | 78.2 | 14.58 | 78.2 | 15.35 |
| ss_cold | 3.0 | 0.95 | 2.333 | 56 | 43 | 81.5 | 10.16 | 82.3 | 7.82 |
| ss_cold | 3.5 | 0.97 | 2.842 | 57 | 37 | 81.3 | 11.73 | 81.4 | 9.66 |
| ss_cold | 4.0 | 0.97 | 3.326 | 57 | 39 | 80.7 | 13.46 | 80.9 | 11.02 |
| ss_cold | 4.5 | 0.98 | 3.802 | 57 | 39 | 79.9 | 14.78 | 80.0 | 12.19 |
| ss_cold | 5.0 | 0.98 | 4.272 | 57 | 39 | 78.8 | 15.66 | 78.9 | 13.25 |
| ff_hot | 3.0 | 1.00 | 2.471 | 84 | 37 | 78.4 | 10.03 | 77.8 | 10.05 |
| ff_hot | 3.5 | 1.01 | 2.963 | 85 | 37 | 78.2 | 11.61 | 77.5 | 11.46 |
| ff_hot | 4.0 | 1.01 | 3.451 | 85 | 37 | 77.5 | 13.13 | 77.0 | 12.43 |
| ff_hot | 4.5 | 1.01 | 3.929 | 85 | 37 | 76.7 | 14.16 | 76.2 | 13.31 |
| ff_hot | 5.0 | 1.01 | 4.400 | 85 | 37 | 75.5 | 14.90 | 75.0 | 14.15 |

## Lock after amplitude steps

The loop locks at the first EMF peak, which then steps to the second at period 64; the output is the
1 uF with its load. The cycles count from the step until the code stays within one step for good.

| Corner | Range | Step | Lock before (cycles) | Code before | Code after | Lock after the step (cycles) |
|---|---|---|---|---|---|---|
| tt | full | 5 to 3 V | 37 | 80 | 80 | 1 |
| tt | full | 3 to 5 V | 43 | 80 | 80 | 1 |
| tt | light | 5 to 3 V | 45 | 73 | 73 | 1 |
| tt | light | 3 to 5 V | 39 | 73 | 74 | 1 |
| ss_cold | full | 5 to 3 V | 41 | 63 | 63 | 1 |
| ss_cold | full | 3 to 5 V | 37 | 62 | 62 | 8 |
| ss_cold | light | 5 to 3 V | 48 | 57 | 57 | 1 |
| ss_cold | light | 3 to 5 V | 37 | 56 | 57 | 1 |
| ff_hot | full | 5 to 3 V | 37 | 91 | 91 | 1 |
| ff_hot | full | 3 to 5 V | 37 | 90 | 91 | 1 |
| ff_hot | light | 5 to 3 V | 39 | 85 | 85 | 1 |
| ff_hot | light | 3 to 5 V | 37 | 84 | 86 | 3 |
