* load of the rc deck, reached by a path from the project root
rload out 0 1g
