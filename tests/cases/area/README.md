Hand-set design points of the front end's three cells, the sizes that the front end's schematic was first built with before its equations existed (the trigger's is the one that `make size` writes). The area tests estimate these points from the device boxes in `tests/fixtures/area_boxes`, which Magic drew at exactly these sizes, so the tests do not move when `make size` changes the committed design.
