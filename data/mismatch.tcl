# Written by thurl fit (tclsh bin/thurl fit) from the combined sky130 library, section tt_mm; do not edit
set samples 200
set seeds {nfet_01v8 1 pfet_01v8 2}
set widths {0.42 0.6 1 4}
set lengths {0.15 0.25 0.5 1}

# Threshold sigma (mV) = avt_mv_um (1 + kl/L) (1 + kw/W) (1 + ka/(W L)) / sqrt(W L), with W and L in um,
# and a term that a type's entry lacks is not in its form
set mismatch {
    nfet_01v8 {avt_mv_um 3.381 kl 0.0267 kw 0.1448 ka 0.1091 worst_residual 0.0838}
    pfet_01v8 {avt_mv_um 6.194 kl -0.0317 worst_residual -0.0901}
}

set measured {
    nfet_01v8 {
        {w 0.42 l 0.15 sigma_mv 57.66 fitted_mv 58.32 residual -0.0114}
        {w 0.42 l 0.25 sigma_mv 32.26 fitted_mv 31.68 residual 0.0184}
        {w 0.42 l 0.5 sigma_mv 16.19 fitted_mv 15.89 residual 0.0191}
        {w 0.42 l 1 sigma_mv 8.618 fitted_mv 9.076 residual -0.0504}
        {w 0.6 l 0.15 sigma_mv 35.67 fitted_mv 36.47 residual -0.0221}
        {w 0.6 l 0.25 sigma_mv 21.91 fitted_mv 20.72 residual 0.0571}
        {w 0.6 l 0.5 sigma_mv 10.52 fitted_mv 11.01 residual -0.0441}
        {w 0.6 l 1 sigma_mv 7.127 fitted_mv 6.576 residual 0.0838}
        {w 1 l 0.15 sigma_mv 20.53 fitted_mv 20.34 residual 0.0090}
        {w 1 l 0.25 sigma_mv 11.84 fitted_mv 12.31 residual -0.0379}
        {w 1 l 0.5 sigma_mv 6.976 fitted_mv 7.026 residual -0.0071}
        {w 1 l 1 sigma_mv 4.323 fitted_mv 4.408 residual -0.0194}
        {w 4 l 0.15 sigma_mv 6.282 fitted_mv 6.299 residual -0.0027}
        {w 4 l 0.25 sigma_mv 4.437 fitted_mv 4.302 residual 0.0314}
        {w 4 l 0.5 sigma_mv 2.71 fitted_mv 2.753 residual -0.0156}
        {w 4 l 1 sigma_mv 1.85 fitted_mv 1.848 residual 0.0014}
    }
    pfet_01v8 {
        {w 0.42 l 0.15 sigma_mv 20.79 fitted_mv 19.46 residual 0.0686}
        {w 0.42 l 0.25 sigma_mv 16.75 fitted_mv 16.69 residual 0.0035}
        {w 0.42 l 0.5 sigma_mv 12.78 fitted_mv 12.66 residual 0.0093}
        {w 0.42 l 1 sigma_mv 9.911 fitted_mv 9.254 residual 0.0710}
        {w 0.6 l 0.15 sigma_mv 16.05 fitted_mv 16.28 residual -0.0142}
        {w 0.6 l 0.25 sigma_mv 12.74 fitted_mv 13.96 residual -0.0874}
        {w 0.6 l 0.5 sigma_mv 9.637 fitted_mv 10.59 residual -0.0901}
        {w 0.6 l 1 sigma_mv 7.613 fitted_mv 7.742 residual -0.0166}
        {w 1 l 0.15 sigma_mv 12.16 fitted_mv 12.61 residual -0.0353}
        {w 1 l 0.25 sigma_mv 11.04 fitted_mv 10.82 residual 0.0211}
        {w 1 l 0.5 sigma_mv 8.457 fitted_mv 8.203 residual 0.0309}
        {w 1 l 1 sigma_mv 6.255 fitted_mv 5.997 residual 0.0430}
        {w 4 l 0.15 sigma_mv 6.376 fitted_mv 6.305 residual 0.0112}
        {w 4 l 0.25 sigma_mv 5.532 fitted_mv 5.408 residual 0.0229}
        {w 4 l 0.5 sigma_mv 4.159 fitted_mv 4.102 residual 0.0140}
        {w 4 l 1 sigma_mv 2.892 fitted_mv 2.999 residual -0.0354}
    }
}

set misses {}

# vth is a magnitude (V) for pfet_01v8 too, and kprime_ua is beta L / W (uA/V^2)
set square_law {
    tt {
        temp 27
        nfet_01v8 {
            {w 0.42 l 0.15 vth 0.6478 kprime_ua 149.5}
            {w 0.42 l 0.25 vth 0.5862 kprime_ua 183.4}
            {w 0.42 l 0.5 vth 0.5918 kprime_ua 186.6}
            {w 0.42 l 1 vth 0.5621 kprime_ua 207.6}
            {w 0.6 l 0.15 vth 0.6440 kprime_ua 147.5}
            {w 0.6 l 0.25 vth 0.5999 kprime_ua 173.9}
            {w 0.6 l 0.5 vth 0.5963 kprime_ua 184.9}
            {w 0.6 l 1 vth 0.5670 kprime_ua 191.6}
            {w 1 l 0.15 vth 0.6464 kprime_ua 158}
            {w 1 l 0.25 vth 0.6370 kprime_ua 163.6}
            {w 1 l 0.5 vth 0.6049 kprime_ua 192.3}
            {w 1 l 1 vth 0.5720 kprime_ua 204.1}
            {w 4 l 0.15 vth 0.6285 kprime_ua 183.6}
            {w 4 l 0.25 vth 0.6317 kprime_ua 194.5}
            {w 4 l 0.5 vth 0.5948 kprime_ua 206.6}
            {w 4 l 1 vth 0.5655 kprime_ua 217.9}
        }
        pfet_01v8 {
            {w 0.42 l 0.15 vth 0.6501 kprime_ua 45.72}
            {w 0.42 l 0.25 vth 0.7720 kprime_ua 51.09}
            {w 0.42 l 0.5 vth 0.8454 kprime_ua 61.94}
            {w 0.42 l 1 vth 0.8799 kprime_ua 66.32}
            {w 0.6 l 0.15 vth 0.6198 kprime_ua 43.86}
            {w 0.6 l 0.25 vth 0.7983 kprime_ua 48.66}
            {w 0.6 l 0.5 vth 0.8557 kprime_ua 58.75}
            {w 0.6 l 1 vth 0.8876 kprime_ua 61.2}
            {w 1 l 0.15 vth 0.6075 kprime_ua 42.81}
            {w 1 l 0.25 vth 0.7910 kprime_ua 51.12}
            {w 1 l 0.5 vth 0.8794 kprime_ua 56.17}
            {w 1 l 1 vth 0.9092 kprime_ua 58.73}
            {w 4 l 0.15 vth 0.6543 kprime_ua 48.66}
            {w 4 l 0.25 vth 0.8530 kprime_ua 58.11}
            {w 4 l 0.5 vth 0.9238 kprime_ua 56.81}
            {w 4 l 1 vth 0.9516 kprime_ua 54.87}
        }
    }
    ss {
        temp 100
        nfet_01v8 {
            {w 0.42 l 0.15 vth 0.6475 kprime_ua 95.59}
            {w 0.42 l 0.25 vth 0.5788 kprime_ua 130.6}
            {w 0.42 l 0.5 vth 0.5735 kprime_ua 128.3}
            {w 0.42 l 1 vth 0.5303 kprime_ua 147}
            {w 0.6 l 0.15 vth 0.6287 kprime_ua 105.3}
            {w 0.6 l 0.25 vth 0.5734 kprime_ua 125.9}
            {w 0.6 l 0.5 vth 0.5701 kprime_ua 128.1}
            {w 0.6 l 1 vth 0.5368 kprime_ua 133.3}
            {w 1 l 0.15 vth 0.6282 kprime_ua 110.7}
            {w 1 l 0.25 vth 0.6104 kprime_ua 121}
            {w 1 l 0.5 vth 0.5782 kprime_ua 137.9}
            {w 1 l 1 vth 0.5301 kprime_ua 141.3}
            {w 4 l 0.15 vth 0.6181 kprime_ua 141.4}
            {w 4 l 0.25 vth 0.6031 kprime_ua 148.6}
            {w 4 l 0.5 vth 0.5612 kprime_ua 152.2}
            {w 4 l 1 vth 0.5285 kprime_ua 158.7}
        }
        pfet_01v8 {
            {w 0.42 l 0.15 vth 0.5773 kprime_ua 34.02}
            {w 0.42 l 0.25 vth 0.6509 kprime_ua 39.07}
            {w 0.42 l 0.5 vth 0.7387 kprime_ua 47.18}
            {w 0.42 l 1 vth 0.7686 kprime_ua 45.34}
            {w 0.6 l 0.15 vth 0.5411 kprime_ua 33.4}
            {w 0.6 l 0.25 vth 0.6770 kprime_ua 38.72}
            {w 0.6 l 0.5 vth 0.7446 kprime_ua 46.77}
            {w 0.6 l 1 vth 0.7747 kprime_ua 47.58}
            {w 1 l 0.15 vth 0.5283 kprime_ua 33.96}
            {w 1 l 0.25 vth 0.6882 kprime_ua 38.93}
            {w 1 l 0.5 vth 0.7685 kprime_ua 44.8}
            {w 1 l 1 vth 0.7955 kprime_ua 44.78}
            {w 4 l 0.15 vth 0.5724 kprime_ua 37.89}
            {w 4 l 0.25 vth 0.7414 kprime_ua 46.13}
            {w 4 l 0.5 vth 0.8182 kprime_ua 47.84}
            {w 4 l 1 vth 0.8603 kprime_ua 48.21}
        }
    }
    ff {
        temp -40
        nfet_01v8 {
            {w 0.42 l 0.15 vth 0.6525 kprime_ua 231.2}
            {w 0.42 l 0.25 vth 0.5982 kprime_ua 265.6}
            {w 0.42 l 0.5 vth 0.6147 kprime_ua 284}
            {w 0.42 l 1 vth 0.5944 kprime_ua 310.7}
            {w 0.6 l 0.15 vth 0.6551 kprime_ua 228.2}
            {w 0.6 l 0.25 vth 0.6308 kprime_ua 248.5}
            {w 0.6 l 0.5 vth 0.6250 kprime_ua 279.3}
            {w 0.6 l 1 vth 0.6023 kprime_ua 293.3}
            {w 1 l 0.15 vth 0.6574 kprime_ua 227.9}
            {w 1 l 0.25 vth 0.6651 kprime_ua 227.7}
            {w 1 l 0.5 vth 0.6345 kprime_ua 280.7}
            {w 1 l 1 vth 0.6118 kprime_ua 307.8}
            {w 4 l 0.15 vth 0.6289 kprime_ua 269.8}
            {w 4 l 0.25 vth 0.6615 kprime_ua 265.3}
            {w 4 l 0.5 vth 0.6306 kprime_ua 293.9}
            {w 4 l 1 vth 0.6039 kprime_ua 315.9}
        }
        pfet_01v8 {
            {w 0.42 l 0.15 vth 0.7015 kprime_ua 59.82}
            {w 0.42 l 0.25 vth 0.8843 kprime_ua 63.97}
            {w 0.42 l 0.5 vth 0.9358 kprime_ua 78.85}
            {w 0.42 l 1 vth 0.9676 kprime_ua 82.62}
            {w 0.6 l 0.15 vth 0.6765 kprime_ua 57.21}
            {w 0.6 l 0.25 vth 0.8998 kprime_ua 61.85}
            {w 0.6 l 0.5 vth 0.9487 kprime_ua 72.46}
            {w 0.6 l 1 vth 0.9788 kprime_ua 73.05}
            {w 1 l 0.15 vth 0.6546 kprime_ua 48.2}
            {w 1 l 0.25 vth 0.8762 kprime_ua 68.2}
            {w 1 l 0.5 vth 0.9689 kprime_ua 67.29}
            {w 1 l 1 vth 0.9952 kprime_ua 68.75}
            {w 4 l 0.15 vth 0.7102 kprime_ua 61.82}
            {w 4 l 0.25 vth 0.9459 kprime_ua 71.13}
            {w 4 l 0.5 vth 1.0032 kprime_ua 59.54}
            {w 4 l 1 vth 1.0186 kprime_ua 53.77}
        }
    }
}
