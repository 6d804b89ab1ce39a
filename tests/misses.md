# Listed misses

A test case that fails is kept and listed here, with its reason. None is listed yet.
