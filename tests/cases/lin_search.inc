* code search on the test stand-in; the deck sets the form, the start pair and the model
V1 a 0 1
R1 a 0 1k
