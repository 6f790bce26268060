"""Test-cell library: HUNT's primitives at their limit sizes, one cell each."""


def write_library(library_path, folder):
    raise NotImplementedError("the test-cell library is being written")
