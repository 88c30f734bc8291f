This file is not a Liberty library.
