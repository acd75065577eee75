* a device line cut short
XM1 A
