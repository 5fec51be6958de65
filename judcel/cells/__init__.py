from judcel.cells import basic, dcvsl

CELLS = {**basic.CELLS, **dcvsl.CELLS}
