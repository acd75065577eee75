* a source with no value
V1 A 0
