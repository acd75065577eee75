# First cut before the sizer: latch_10mv's core with the plan's first-cut M5 to M8 and switches
set block spread_comparator
set topology spread

# SIZES (um, units a device)
set devices {
    Mtail {w 0.8   l 0.15  units 1}
    Mn1   {w 0.98  l 0.35  units 2}
    Mn2   {w 0.98  l 0.35  units 2}
    Mn3   {w 0.42  l 0.28  units 1}
    Mn4   {w 0.42  l 0.28  units 1}
    Mp1   {w 0.7   l 0.15  units 1}
    Mp2   {w 0.7   l 0.15  units 1}
    Mr1   {w 0.42  l 0.15  units 1}
    Mr2   {w 0.42  l 0.15  units 1}
    Mr3   {w 0.42  l 0.15  units 1}
    Mr4   {w 0.42  l 0.15  units 1}
    Mon1  {w 0.42  l 0.15  units 1}
    Mop1  {w 0.42  l 0.25  units 1}
    Mon2  {w 0.42  l 0.15  units 1}
    Mop2  {w 0.42  l 0.25  units 1}
    M5    {w 0.42  l 0.15  units 1}
    M6    {w 0.42  l 0.15  units 1}
    M7    {w 0.42  l 0.5   units 1}
    M8    {w 0.42  l 0.5   units 1}
    Msw1  {w 1     l 0.15  units 1}
    Msw2  {w 1     l 0.15  units 1}
}
