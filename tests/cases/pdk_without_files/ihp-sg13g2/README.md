# pdk_without_files

A kit folder with none of the kit's files, for the missing-file test.
