# A latch sizing whose prediction is 10 mV, for the proof window of the prediction table
set block no_prediction
set topology latch
set target_mv 10.0

set devices {
    Mtail {w 0.6  l 0.15 units 1}
    Mn1   {w 0.7  l 0.5  units 2}
    Mn2   {w 0.7  l 0.5  units 2}
    Mn3   {w 0.42 l 0.3  units 1}
    Mn4   {w 0.42 l 0.3  units 1}
    Mp1   {w 0.42 l 0.2  units 1}
    Mp2   {w 0.42 l 0.2  units 1}
    Mr1   {w 0.42 l 0.15 units 1}
    Mr2   {w 0.42 l 0.15 units 1}
    Mr3   {w 0.42 l 0.15 units 1}
    Mr4   {w 0.42 l 0.15 units 1}
    Mon1  {w 0.42 l 0.15 units 1}
    Mop1  {w 0.42 l 0.4  units 1}
    Mon2  {w 0.42 l 0.15 units 1}
    Mop2  {w 0.42 l 0.4  units 1}
}

