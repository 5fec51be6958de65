from judcel.cells import basic, dcvsl, edcvsl

CELLS = {**basic.CELLS, **dcvsl.CELLS, **edcvsl.CELLS}
