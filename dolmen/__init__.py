"""dolmen-slice design and measurement library."""
