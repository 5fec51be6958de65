from judcel.cells import basic, dcvsl, edcvsl, threshold

CELLS = {**basic.CELLS, **dcvsl.CELLS, **edcvsl.CELLS, **threshold.CELLS}
