# Datasheet

## Specification

<!-- specification: made by scripts/datasheet.py (make datasheet), do not edit -->
old specification
<!-- end of specification -->

## Wire loads

<!-- wire study: made by scripts/wire_study.py (make wire-study), do not edit -->
wire table
<!-- end of wire study -->

## Flow

<!-- flow: made by scripts/datasheet.py (make datasheet), do not edit -->
old flow
<!-- end of flow -->

after
