pub mod audit;
pub mod cells;
pub mod characterize;
pub mod full;
pub mod liberty;
pub mod map;
pub mod measure;
pub mod pending;
pub mod record;
pub mod spice;

#[cfg(test)]
pub mod testing {
    use std::path::Path;

    // A case folder copied whole, so that a test can change its files.
    pub fn copy_tree(from: &Path, to: &Path) {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let path = entry.unwrap().path();
            let target = to.join(path.file_name().unwrap());
            if path.is_dir() {
                copy_tree(&path, &target);
            } else {
                std::fs::copy(&path, &target).unwrap();
            }
        }
    }
}
