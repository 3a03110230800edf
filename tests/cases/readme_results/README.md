# Part

## Results

<!-- results: written by scripts/readme_results.py from signoff's spec/table.md; rerun it, do not edit -->
old table
<!-- end of results -->

## Use
