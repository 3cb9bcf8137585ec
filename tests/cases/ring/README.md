# tests/cases/ring

Netlists written here for tests/test_ring.py.

| file | what it is |
|---|---|
| garbled.v | an instance line cut short; the census reader must refuse it |
